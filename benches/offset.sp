receiver residual offset: closed-loop operating point, confirmed by a short transient
.include spice/receiver.spice
.include benches/fixture.sp
ipd cathode iin dc 12u
.param code=8 enable=1 supply_ramp=0 enable_low=0
.options method=gear reltol=1e-4

.control
save v(outp) v(outn)
tran 2n 2u 0 2n
let vos_tran = 1000*(v(outp) - v(outn))
let vos_op = vos_tran[0]
let vos_end = vos_tran[length(vos_tran)-1]
let drift = abs(vos_end - vos_op)
echo "vos_op_mv = $&vos_op"
echo "vos_end_mv = $&vos_end"
* a drift of more than 2 mV means the operating point is not the loop's rest state
if drift < 2
  echo "vos_mv = $&vos_op"
else
  echo "offset: the transient moved $&drift mV from the operating point"
end
.endc
.end
