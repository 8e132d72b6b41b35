* phase splitter driven at vtia and at its correction gates, loaded by gain cell 1
vtia_source vtia 0 dc {v_vtia} ac {ac_tia}
vcp cp 0 dc {v_cp} ac {ac_correction/2}
vcn cn 0 dc {v_cn} ac {-ac_correction/2}
xsplit vtia vb stb vbn cp cn sp sn vdd 0 phase_splitter
xwire_sp sp 0 cparasitic C=10f
xwire_sn sn 0 cparasitic C=10f
xgain sp sn vbn g1p g1n vdd 0 gain_cell
.param ac_tia=1 ac_correction=0

.control
op
echo "level sp $&v(sp) sn $&v(sn)"
ac dec 40 1k 10g
let areal = real(v(sp) - v(sn))
let aimag = imag(v(sp) - v(sn))
wrdata splitter_ac.txt areal aimag
noise v(sp, sn) vtia_source dec 40 1k 1g
setplot noise1
wrdata splitter_noise.txt onoise_spectrum
alterparam ac_tia = 0
alterparam ac_correction = 1
reset
ac dec 40 1k 10g
let creal = real(v(sp) - v(sn))
let cimag = imag(v(sp) - v(sn))
wrdata correction_ac.txt creal cimag
.endc
