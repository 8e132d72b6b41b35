receiver function: PRBS7 at 1 Gb/s and 20 uApp, code 8
.include spice/receiver.spice
.include benches/fixture.sp
.include benches/prbs7.inc
.param code=8 enable=1 supply_ramp=0 enable_low=0
.include benches/prbs.cir
.end
