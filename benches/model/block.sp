* block fixture: supply, bias cell with its reference and enable, trim code pins
vdd vdd 0 {vdd}
iref_source vdd iref 50u
riref_source vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 iref en vbn vbi vbp vb st stb bias
xwire_vbn vbn 0 cparasitic C=5f
xwire_vbi vbi 0 cparasitic C=5f
xwire_vbp vbp 0 cparasitic C=5f
xwire_vb vb 0 cparasitic C=5f
xwire_st st 0 cparasitic C=5f
xwire_stb stb 0 cparasitic C=5f

vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
