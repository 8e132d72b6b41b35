receiver supply power with PRBS7 data at 20 uApp
.include spice/receiver.spice
.include benches/fixture.sp
.include benches/prbs7.inc
.param code=8 enable=1 supply_ramp=0 enable_low=0
.options method=gear reltol=1e-4

.control
save v(vdd) i(vdd)
tran 25p 60n 0 25p
meas tran supply_current avg i(vdd) from=20n to=60n
meas tran supply_voltage avg v(vdd) from=20n to=60n
let supply_mw = -1000*supply_current*supply_voltage
echo "supply_mw = $&supply_mw"
.endc
.end
