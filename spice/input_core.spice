* input core: tia, trim array and phase splitter

.subckt input_core iin trim3 trim2 trim1 trim0 vbp vb stb vbn cp cn sp sn vdd vss
xtia iin vtia vbp vdd vss tia
xtrim iin vtia trim3 trim2 trim1 trim0 vdd vss trim_array
xsplit vtia vb stb vbn cp cn sp sn vdd vss phase_splitter
.ends input_core
