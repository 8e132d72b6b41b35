* tia with its trim array on the photodiode, loaded by the splitter
vcathode cathode 0 {vdd}
cpd iin cathode 0.5p
ipd cathode iin dc 12u ac 1
xtia iin vtia vbp vdd 0 tia
xtrim iin vtia trim3 trim2 trim1 trim0 vdd 0 trim_array
xwire_in iin 0 cparasitic C=20f
xwire_tia vtia 0 cparasitic C=15f

* splitter load with its correction gates held at the receiver's levels
xsplit vtia vb stb vbn cp cn sp sn vdd 0 phase_splitter
vcp cp 0 {v_cp}
vcn cn 0 {v_cn}
xwire_sp sp 0 cparasitic C=10f
xwire_sn sn 0 cparasitic C=10f
xgain sp sn vbn g1p g1n vdd 0 gain_cell

.control
op
echo "level vtia $&v(vtia)"
ac dec 40 1k 10g
let zreal = real(v(vtia))
let zimag = imag(v(vtia))
wrdata tia_ac.txt zreal zimag
noise v(vtia) ipd dec 40 1k 1g
setplot noise1
wrdata tia_noise.txt inoise_spectrum
.endc
