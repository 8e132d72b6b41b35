offset loop gain by differential injection between the last gain cell and the filter
.include spice/receiver.spice
vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
cpd iin cathode 0.5p
ipd cathode iin dc 12u
iref_source vdd iref 50u
riref_source vdd iref 1meg
xbias vdd 0 iref vdd vbn vbi vbp vb st stb bias
xcore iin vdd 0 0 0 vbp vb stb vbn cp cn sp sn vdd 0 input_core
xgain1 sp sn vbn g1p g1n vdd 0 gain_cell
xgain2 g1p g1n vbn outp outn vdd 0 gain_cell
xwire_g1p g1p 0 cparasitic C=10f
xwire_g1n g1n 0 cparasitic C=10f
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f
cload_p outp 0 80f
cload_n outn 0 80f
* the filter's 1 MOhm input sees the cells' 250 Ohm output
vinject_p filter_p outp dc 0 ac 0.5
vinject_n filter_n outn dc 0 ac 0.5 180
xloop filter_p filter_n vbi st stb cp cn vdd 0 offset_loop

.control
save v(outp) v(outn) v(filter_p) v(filter_n)
ac dec 40 10 1e10
let loop = -(v(outp) - v(outn))/(v(filter_p) - v(filter_n))
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata offset_loop.txt loop_real loop_imag
.endc
.end
