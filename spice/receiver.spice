* optical receiver front end

.include input_core.spice
.include offset_loop.spice

.subckt receiver iin outp outn trim3 trim2 trim1 trim0 en iref vdd vss
xbias vdd vss iref en vbn vbi vbp vb st stb bias
xcore iin trim3 trim2 trim1 trim0 vbp vb stb vbn cp cn sp sn vdd vss input_core
xgain1 sp sn vbn g1p g1n vdd vss gain_cell
xgain2 g1p g1n vbn outp outn vdd vss gain_cell
xloop outp outn vbi st stb cp cn vdd vss offset_loop

* bias lines and the gain cells' outputs run between drawn cells, so their wires stay estimated
xwire_vbn vbn vss cparasitic C=5f
xwire_vbi vbi vss cparasitic C=5f
xwire_vbp vbp vss cparasitic C=5f
xwire_vb vb vss cparasitic C=5f
xwire_st st vss cparasitic C=5f
xwire_stb stb vss cparasitic C=5f
xwire_g1p g1p vss cparasitic C=10f
xwire_g1n g1n vss cparasitic C=10f
xwire_outp outp vss cparasitic C=10f
xwire_outn outn vss cparasitic C=10f
.ends receiver
