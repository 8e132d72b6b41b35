receiver start-up after a supply ramp and after an enable edge
.include spice/receiver.spice
.include benches/fixture.sp
ipd cathode iin dc 12u
.param code=8 enable=1 supply_ramp=0 enable_low=0
.options method=gear reltol=1e-4
* the reference operating point starts from the running core, so that a core that cannot
* start itself is still seen at its operating point and then fails to reach it. the tia's
* cascode nodes are set too, without which that point did not converge at ss_cold
.nodeset v(xdut.xbias.vcn)=0.55 v(xdut.xbias.vpg)={vdd-0.6}
.nodeset v(xdut.xcore.xtia.vbc)={0.4*(vdd-0.6)} v(xdut.xcore.xtia.d2)={vdd-0.25}

.control
save v(xdut.xcore.vtia) v(outp) v(outn) i(vdd)
op
let vtia = v(xdut.xcore.vtia)
let common = (v(outp) + v(outn))/2
let offset = v(outp) - v(outn)
let current = -i(vdd)
echo "reference $&vtia $&common $&offset $&current" > startup_reference.txt
alterparam supply_ramp = 1
alterparam enable_low = 1
reset
tran 5n 54u 0 5n
let vtia = v(xdut.xcore.vtia)
let common = (v(outp) + v(outn))/2
let offset = v(outp) - v(outn)
let current = -i(vdd)
wrdata startup.txt vtia common offset current
.endc
.end
