offset filter: DC transfer, pole and start-up window
.include cells.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* 100 mV of output difference around the corner's common mode, rising from 0 V at t = 0
voutp outp 0 dc {vcm+0.05} ac 0.5 pwl(0 0 10n {vcm+0.05})
voutn outn 0 dc {vcm-0.05} ac -0.5 pwl(0 0 10n {vcm-0.05})

* start-up window closes at 1.5 us, switches open at DC
vst st 0 dc 0 pwl(0 {vdd} 1.5u {vdd} 1.51u 0)
vstb stb 0 dc {vdd} pwl(0 0 1.5u 0 1.51u {vdd})

xfilter outp outn fp fn st stb vdd 0 offset_filter

* the amplifier with its bias and the correction pair as the filter's load
ibias vdd vbi 50u
xdiode vbi vbi 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xamp fp fn eo ed vbi vdd 0 error_amp
xcorrect_p drain_p eo vdd vdd sg13_lv_pmos w=200u l=0.7u ng=20
xcorrect_n drain_n ed vdd vdd sg13_lv_pmos w=200u l=0.7u ng=20
vdrain_p drain_p 0 1.0
vdrain_n drain_n 0 1.0

* a second filter, switches open, with its outputs held 100 mV below its inputs
vprobe_in probe_in 0 {vcm}
vprobe_out probe_out 0 {vcm-0.1}
xprobe probe_in probe_in probe_out probe_out 0 vdd vdd 0 offset_filter

.control
op
let transfer = (v(fp) - v(fn))/(v(outp) - v(outn))
let leakage_pa = 1e12*abs(i(voutp))
let resistor_kohm = 1e-3*0.2/abs(i(vprobe_out))
echo "result transfer $&transfer"
echo "result leakage_pa $&leakage_pa"
echo "result resistor_kohm $&resistor_kohm"

ac dec 40 10 10meg
let response = db((v(fp) - v(fn))/(v(outp) - v(outn)))
meas ac pole when response=-3.0103
let pole_khz = 1e-3*pole
echo "result pole_khz $&pole_khz"

tran 1n 3u 0 1n
let difference = v(fp) - v(fn)
meas tran settle when difference=0.099 rise=1
meas tran before find v(fp) at=1.49u
let deviation = abs(v(fp) - before)
meas tran step max deviation from=1.5u to=1.7u
let settle_ns = 1e9*settle
let step_mv = 1e3*step
echo "result settle_ns $&settle_ns"
echo "result step_mv $&step_mv"
.endc
.end
