bias cell operating point, output resistance, supply sweep and start from an overdriven core
.include cells.spice

* supply, enable and reference current
vsupply vdd 0 {vdd}
ven en vdd 0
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

* test currents for the output resistance
itest_vb 0 vb dc 0 ac 1
itest_vbp 0 vbp dc 0 ac 0

* tail unit probe
vtail_drain tail_drain 0 0.25
vtail_n tail_drain tail_n 0
xtail_n tail_n vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=0

* tail unit probe with its drain 0.85 V below the supply, as in a gain cell
vtail_track vdd tail_track 0.85
xtail_track tail_track vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=0

* the core's pmos gates at 0 V for the overdriven start
.ic v(xdut.vpg)=0 v(xdut.vcn)=0.8 v(vbn)=0.8
.options method=gear reltol=1e-4

.control
* operating point
op
let branch = @n.xdut.xm14.nsg13_lv_nmos[ids]
let branch_gm = @n.xdut.xm14.nsg13_lv_nmos[gm]
let gm_over_id = branch_gm/branch
let diode = @n.xdut.xm25.nsg13_lv_nmos[ids]
let mirror = @n.xdut.xm10.nsg13_lv_nmos[ids]
let pullup = abs(@n.xdut.xm20.nsg13_lv_pmos[ids])
let split_out = abs(@n.xdut.xm30.nsg13_lv_pmos[ids])
let split_vds = abs(@n.xdut.xm30.nsg13_lv_pmos[vds])
let kick = v(xdut.sx)
let r1_drop = v(iref) - v(xdut.irefd)
let r3_drop = v(vb) - v(xdut.vbd)
let cascoded_vds = @n.xdut.xm15.nsg13_lv_nmos[vds]
let cascoded_vdsat = @n.xdut.xm15.nsg13_lv_nmos[vdss]
let tail_level = v(xdut.nt)
let r4_drop = v(vdd) - v(xdut.vc)
echo "figure branch $&branch"
echo "figure gm_over_id $&gm_over_id"
echo "figure diode $&diode"
echo "figure mirror $&mirror"
echo "figure pullup $&pullup"
echo "figure split_out $&split_out"
echo "figure split_vds $&split_vds"
echo "figure kick $&kick"
echo "figure r1_drop $&r1_drop"
echo "figure r3_drop $&r3_drop"
echo "figure cascoded_vds $&cascoded_vds"
echo "figure cascoded_vdsat $&cascoded_vdsat"
echo "figure tail_level $&tail_level"
echo "figure r4_drop $&r4_drop"

* output resistance at 1 kHz
ac lin 1 1k 1k
let rout_vb = mag(v(vb))
echo "figure rout_vb $&rout_vb"
alter itest_vb acmag=0
alter itest_vbp acmag=1
ac lin 1 1k 1k
let rout_vbp = mag(v(vbp))
echo "figure rout_vbp $&rout_vbp"

* tail unit current over the supply range
dc vsupply 1.14 1.26 0.12
let unit_sweep = i(vtail_n)
let supply_rise = unit_sweep[1]/unit_sweep[0] - 1
let track_sweep = i(vtail_track)
let supply_rise_track = track_sweep[1]/track_sweep[0] - 1
echo "figure supply_rise $&supply_rise"
echo "figure supply_rise_track $&supply_rise_track"

* start from the overdriven core
tran 1n 5u 0 5n uic
meas tran unit_overdriven avg i(vtail_n) from=4.5u to=5u
echo "figure unit_overdriven $&unit_overdriven"
.endc
.end
