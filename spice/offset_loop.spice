* offset loop: output filter and error amplifier

* eo follows fp, so a positive output offset lowers the current into the
* splitter's outp load and raises it on outn (cn follows ed, which falls)
.subckt offset_loop outp outn vbi st stb cp cn vdd vss
xfilter outp outn fp fn st stb vdd vss offset_filter
xamp fp fn cp cn vbi vdd vss error_amp

* wires between the cells and on to the splitter's correction pair
xwire_fp fp vss cparasitic C=5f
xwire_fn fn vss cparasitic C=5f
xwire_cp cp vss cparasitic C=10f
xwire_cn cn vss cparasitic C=10f
.ends offset_loop
