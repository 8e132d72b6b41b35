offset loop amplifier: gain, output pole and headroom against input common mode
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
vdifference inp common dc 0 ac 0.5
einvert inn common inp common -1
xamp inp inn eo ed vbi vdd 0 error_amp

.control
op
let eo_level = v(eo)
let ed_level = v(ed)
let pair_vds = v(eo) - v(xamp.tail)
let pair_vdsat = @n.xamp.xm2.nsg13_lv_nmos[vdss]
let correction_ua = 1e6*i(vdrain_p)
echo "result eo $&eo_level"
echo "result ed $&ed_level"
echo "result pair_vds $&pair_vds"
echo "result pair_vdsat $&pair_vdsat"
echo "result correction_ua $&correction_ua"

ac dec 20 1 1g
let differential = db(v(eo) - v(ed))
let single = db(v(eo))
meas ac gain_db find differential at=1
meas ac single_db find single at=1
meas ac pole when single=single_db-3
let pole_mhz = 1e-6*pole
echo "result gain_db $&gain_db"
echo "result pole_mhz $&pole_mhz"

* drain capacitance of one correction device, as the splitter's load node sees it
alter vdifference acmag = 0
alter vdrain_p acmag = 1
ac lin 1 1e9 1e9
let drain_ff = 1e15*imag(-i(vdrain_p))/(2*pi*1e9)
echo "result drain_ff $&drain_ff"

* tail voltage and gain against input common mode, gain from +-1 mV of input difference
alter vdifference dc = 0.5m
dc vcommon 0.3 1.26 5m
let upper = v(eo) - v(ed)
* ngspice numbers its plots itself, so the first sweep is read back by name
set upper_plot = $curplot
alter vdifference dc = -0.5m
dc vcommon 0.3 1.26 5m
let tail = v(xamp.tail)
let sweep_gain = db(({$upper_plot}.upper - (v(eo) - v(ed)))/2m)
meas dc range_low when tail=0.15 cross=1
meas dc range_high when sweep_gain=20 cross=last
meas dc gain_1v_db find sweep_gain at=1.0
meas dc tail_0v9 find tail at=0.9
echo "result range_low $&range_low"
echo "result range_high $&range_high"
echo "result gain_1v_db $&gain_1v_db"
echo "result tail_0v9 $&tail_0v9"
.endc
.end
