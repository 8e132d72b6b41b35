* receiver fixture: supplies, static pins through 1 kOhm, photodiode, cdr load
* a deck sets code, enable, supply_ramp (1 ramps vdd up over 1 us) and
* enable_low (1 takes en low from 30 to 32 us)

vdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 1u {vdd})
vcathode cathode 0 {vdd}
cpd iin cathode 0.5p
xdut iin outp outn trim3 trim2 trim1 trim0 en iref vdd 0 receiver
cload_p outp 0 80f
cload_n outn 0 80f

* bench reference current, 1 MOhm source resistance
iref_source vdd iref pwl(0 {50u*(1-supply_ramp)} 1u 50u)
riref_source vdd iref 1meg

ven en_drive 0 pwl(0 {vdd*enable} 30u {vdd*enable} 30.01u {vdd*enable*(1-enable_low)} 32u {vdd*enable*(1-enable_low)} 32.01u {vdd*enable})
ren en_drive en 1k

* trim code
vtrim3 trim3_drive 0 {vdd*floor(code/8)}
vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
