* two-lane fixture: package, static pins through 1 kOhm, photodiodes, cdr loads
* a deck sets code, enable_a, enable_b, supply_ramp (1 ramps the supply over 1 us),
* enable_low (1 takes both enables low from 30 to 32 us) and en_b_rise, en_b_fall
* (a lane b held low by enable_b=0 rises and falls again at these times)

* package: a bond wire on each supply pad, each coupled to its neighbour in the order
* vdd_a vss_a vdd_b vss_b, and the pads
.param lbond=1n rbond=0.2 mbond=0.3n cpad=0.5p
vsupply board_vdd 0 pwl(0 {vdd*(1-supply_ramp)} 1u {vdd})
lvdd_a board_vdd pvdd_a {lbond}
rvdd_a pvdd_a vdd_a {rbond}
lvss_a 0 pvss_a {lbond}
rvss_a pvss_a vss_a {rbond}
lvdd_b board_vdd pvdd_b {lbond}
rvdd_b pvdd_b vdd_b {rbond}
lvss_b 0 pvss_b {lbond}
rvss_b pvss_b vss_b {rbond}
kvdd_a lvdd_a lvss_a {mbond/lbond}
kvss_a lvss_a lvdd_b {mbond/lbond}
kvdd_b lvdd_b lvss_b {mbond/lbond}
* a ground pad's own capacitance is to the substrate that it ties
cpad_a vdd_a vss_a {cpad}
cpad_b vdd_b vss_b {cpad}
* substrate between the two lanes' ties, estimated
rsubstrate vss_a vss_b 50

xdut iin_a iin_b outp_a outn_a outp_b outn_b trim3 trim2 trim1 trim0 en_a en_b iref vdd_a vss_a vdd_b vss_b receiver2

* photodiodes on each lane's own supply, cdr loads
cpd_a iin_a vdd_a 0.5p
cpd_b iin_b vdd_b 0.5p
cload_pa outp_a vss_a 80f
cload_na outn_a vss_a 80f
cload_pb outp_b vss_b 80f
cload_nb outn_b vss_b 80f

* bench reference current, 1 MOhm source resistance
iref_source board_vdd iref pwl(0 {50u*(1-supply_ramp)} 1u 50u)
riref_source board_vdd iref 1meg

ven_a en_a_drive 0 pwl(0 {vdd*enable_a} 30u {vdd*enable_a} 30.01u {vdd*enable_a*(1-enable_low)} 32u {vdd*enable_a*(1-enable_low)} 32.01u {vdd*enable_a})
ren_a en_a_drive en_a 1k
ven_b en_b_drive 0 pwl(0 {vdd*enable_b} 30u {vdd*enable_b} 30.01u {vdd*enable_b*(1-enable_low)} 32u {vdd*enable_b*(1-enable_low)} 32.01u {vdd*enable_b})
ven_b_switch en_b_switch en_b_drive pwl(0 0 {en_b_rise} 0 {en_b_rise+10n} {vdd*(1-enable_b)} {en_b_fall} {vdd*(1-enable_b)} {en_b_fall+10n} 0)
ren_b en_b_switch en_b 1k

* trim code, shared by the lanes
vtrim3 trim3_drive 0 {vdd*floor(code/8)}
vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
