offset loop amplifier: input offset of one mismatch sample
.include cells.spice

vsupply vdd 0 {vdd}

* vbi from a tail unit diode on 50 uA, as the bias cell sets it
ibias vdd vbi 50u
xdiode vbi vbi 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* the splitter's correction pair on eo and ed, drains held at 1.0 V
xcorrect_p drain_p eo vdd vdd sg13_lv_pmos w=200u l=0.7u ng=20
xcorrect_n drain_n ed vdd vdd sg13_lv_pmos w=200u l=0.7u ng=20
vdrain_p drain_p 0 1.0
vdrain_n drain_n 0 1.0

* vcm is the receiver's output common mode at the corner
vcommon common 0 {vcm}
vdifference inp common 0
xamp inp common eo ed vbi vdd 0 error_amp

.control
dc vdifference -30m 30m 0.2m
let balance = v(eo) - v(ed)
meas dc offset when balance=0
let offset_mv = 1e3*offset
echo "result offset_mv $&offset_mv"
.endc
.end
