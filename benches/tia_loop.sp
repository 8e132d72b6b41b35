tia loop gain by voltage injection between the tia output and the trim array, every code
.include spice/input_core.spice
vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
cpd iin cathode 0.5p
ipd cathode iin dc 12u
iref_source vdd iref 50u
riref_source vdd iref 1meg
xbias vdd 0 iref vdd vbn vbi vbp vb st stb bias
xtia iin vtia vbp vdd 0 tia
* the injection sits where the tia output (low impedance) drives the array (about 1 kOhm)
vinject feedback vtia dc 0 ac 1
xtrim iin feedback trim3 trim2 trim1 trim0 vdd 0 trim_array
xsplit vtia vb stb vbn vdd vdd sp sn vdd 0 phase_splitter
cload_p sp 0 60f
cload_n sn 0 60f
.param code=0
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

.control
save v(vtia) v(feedback)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 40 1e3 1e11
  let loop = -v(vtia)/v(feedback)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  wrdata tia_loop_$code loop_real loop_imag
end
.endc
.end
