receiver wander: PRBS7 with runs of 72 ones and 72 zeros at 1 Gb/s and 20 uApp, code 8
.include spice/receiver.spice
.include benches/fixture.sp
.include benches/wander.inc
.param code=8 enable=1 supply_ramp=0 enable_low=0
.options method=gear reltol=1e-4

* the prbs transient's step and options, to 1 ns past the last bit
.control
save v(outp) v(outn)
tran 25p 4478n 0 25p
wrdata wander.txt v(outp) v(outn)
.endc
.end
