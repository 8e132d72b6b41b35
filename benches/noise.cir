* output noise of the differential output and the 20 MHz transimpedance
ipd cathode iin dc 12u ac 1

.control
noise v(outp, outn) ipd dec 40 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 1 20meg 20meg
let zmag = mag(v(outp) - v(outn))
print zmag
.endc
