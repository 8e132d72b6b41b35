* offset loop from the receiver outputs to the correction gates of the splitter
vout_p outp 0 dc {v_outp} ac 0.5
vout_n outn 0 dc {v_outn} ac 0.5 180
xloop outp outn vbi st stb cp cn vdd 0 offset_loop
vtia_source vtia 0 {v_vtia}
xsplit vtia vb stb vbn cp cn sp sn vdd 0 phase_splitter

.control
op
echo "level cp $&v(cp) cn $&v(cn)"
let gm_pair = @n.xloop.xamp.{pair}.nsg13_lv_nmos[gm]
let id_pair = @n.xloop.xamp.{pair}.nsg13_lv_nmos[ids]
let gm_mirror = @n.xloop.xamp.{mirror}.nsg13_lv_pmos[gm]
let id_mirror = @n.xloop.xamp.{mirror}.nsg13_lv_pmos[ids]
echo "device $&gm_pair $&id_pair $&gm_mirror $&id_mirror"
ac dec 40 10 10g
let lreal = real(v(cp) - v(cn))
let limag = imag(v(cp) - v(cn))
wrdata loop_ac.txt lreal limag
noise v(cp, cn) vout_p dec 40 1k 1g
setplot noise1
wrdata loop_noise.txt onoise_spectrum
.endc
