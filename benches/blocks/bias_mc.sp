bias cell transient with device mismatch: supply ramp, en low from 7 to 11 us
.include cells.spice
.csparam supply={vdd}

* supply, enable and reference current
vsupply vdd 0 pwl(0 0 1u {vdd})
ven en_drive 0 pwl(0 0 1u {vdd} 7u {vdd} 7.01u 0 11u 0 11.01u {vdd})
* en goes through 1 kOhm because a hard edge stalled the time step at node iref
* as en fell in one mismatch sample
ren en_drive en 1k
iref_source vdd iref 50u
riref_source vdd iref 1meg
xdut vdd 0 iref en vbn vbi vbp vb st stb bias

* loads
cvbn vbn 0 1.5p
cvbi vbi 0 50f
cvb vb 0 8p
rvbp vbp vbp_far 200k
cvbp vbp_far 0 1.5p
cst st 0 50f
cstb stb 0 50f

* probes on their own supply, free of mismatch
vprobe_supply vdd_probe 0 pwl(0 0 1u {vdd})
vtail_drain tail_drain 0 0.25
vtail_n tail_drain tail_n 0
xtail_n tail_n vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=0
vtail_i tail_drain tail_i 0
xtail_i tail_i vbi 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=0
ereplica replica_force 0 vbp 0 1
vreplica replica_force replica 0
xreplica replica vbp vdd_probe vdd_probe sg13_lv_pmos w=8u l=0.13u ng=2 mm_ok=0

.options method=gear reltol=1e-4

.control
save v(en) v(vb) v(st) i(vsupply) i(vtail_n) i(vtail_i) i(vreplica)
tran 1n 20u 0 5n
let half = supply/2

* steady state after the supply ramp and after the en edge
meas tran unit_n_ramp avg i(vtail_n) from=6.5u to=7u
meas tran unit_n avg i(vtail_n) from=19.5u to=20u
meas tran unit_i avg i(vtail_i) from=19.5u to=20u
meas tran replica_neg avg i(vreplica) from=19.5u to=20u
meas tran vb_level avg v(vb) from=19.5u to=20u
meas tran supply_neg avg i(vsupply) from=19.5u to=20u
let replica_current = -replica_neg
let supply_on = -supply_neg

* start-up window
meas tran en_up when v(en)=$&half rise=1 td=10u
meas tran st_end_en when v(st)=$&half fall=1 td=$&en_up
let window_en = st_end_en - en_up

echo "figure unit_n $&unit_n"
echo "figure unit_n_ramp $&unit_n_ramp"
echo "figure unit_i $&unit_i"
echo "figure replica $&replica_current"
echo "figure vb $&vb_level"
echo "figure supply_on $&supply_on"
echo "figure window_en $&window_en"
.endc
.end
