* the cdr and the offset loop load gain cell 2
cload_p outp 0 80f
cload_n outn 0 80f
xloop outp outn vbi st stb lcp lcn vdd 0 offset_loop
vlcp lcp 0 {v_cp}
vlcn lcn 0 {v_cn}
