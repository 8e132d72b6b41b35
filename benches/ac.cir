* differential transimpedance
ipd cathode iin dc 12u ac 1

.control
save v(outp) v(outn)
ac dec 40 1k 10g
let zreal = real(v(outp) - v(outn))
let zimag = imag(v(outp) - v(outn))
wrdata ac.txt zreal zimag
.endc
