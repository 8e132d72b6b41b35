tia loop gain by double injection between the tia output and the trim array, every code
.include spice/input_core.spice
vdd vdd 0 {vdd}
vcathode cathode 0 {vdd}
.param code=0
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* the inverter's output resistance is not small against RF, so the loop is taken
* from a voltage and a current injection at the same point (Middlebrook)
.subckt loop_copy vtia feedback iin vdd cathode trim3 trim2 trim1 trim0
cpd iin cathode 0.5p
ipd cathode iin dc 12u
iref_source vdd iref 50u
riref_source vdd iref 1meg
xbias vdd 0 iref vdd vbn vbi vbp vb st stb bias
xtia iin vtia vbp vdd 0 tia
xtrim iin feedback trim3 trim2 trim1 trim0 vdd 0 trim_array
xsplit vtia vb stb vbn vdd vdd sp sn vdd 0 phase_splitter
xwire_in iin 0 cparasitic C=20f
xwire_tia vtia 0 cparasitic C=15f
cload_p sp 0 60f
cload_n sn 0 60f
.ends

* voltage injection
xv vtia_v feedback_v iin_v vdd cathode trim3 trim2 trim1 trim0 loop_copy
vinject_v feedback_v vtia_v dc 0 ac 1

* current injection into the tia output, the zero-volt source reads what goes on to the array
xi vtia_i feedback_i iin_i vdd cathode trim3 trim2 trim1 trim0 loop_copy
vinject_i feedback_i vtia_i dc 0
iinject_i 0 vtia_i dc 0 ac 1

* closed loop, for the peaking of the tia's own transimpedance
xc vtia_c vtia_c iin_c vdd cathode trim3 trim2 trim1 trim0 loop_copy
isignal_c cathode iin_c dc 0 ac 1

.control
save v(vtia_v) v(feedback_v) i(vinject_i) v(vtia_c)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 40 1e3 1e11
  let tv = -v(vtia_v)/v(feedback_v)
  let ix = -i(vinject_i)
  let ti = (1 - ix)/ix
  let tv_real = real(tv)
  let tv_imag = imag(tv)
  let ti_real = real(ti)
  let ti_imag = imag(ti)
  let z_real = real(v(vtia_c))
  let z_imag = imag(v(vtia_c))
  wrdata tia_loop_$code tv_real tv_imag ti_real ti_imag z_real z_imag
end
.endc
.end
