* input core: tia, trim array and phase splitter

* the cells are drawn, the wires between them are not, so their loads stay estimated
.subckt input_core iin trim3 trim2 trim1 trim0 vbp vb stb vbn cp cn sp sn vdd vss
xtia iin vtia vbp vdd vss tia
xtrim iin vtia trim3 trim2 trim1 trim0 vdd vss trim_array
xsplit vtia vb stb vbn cp cn sp sn vdd vss phase_splitter
xwire_in iin vss cparasitic C=20f
xwire_tia vtia vss cparasitic C=15f
xwire_sp sp vss cparasitic C=10f
xwire_sn sn vss cparasitic C=10f
.ends input_core
