* 20 MHz transimpedance at code 8 of one mismatch sample, as the tester reads it
ipd cathode iin dc 12u ac 1

.control
op
echo "mismatch vbn $&v(xdut.vbn)"
ac lin 1 20meg 20meg
let zdb = db(v(outp) - v(outn))
echo "mismatch gain $&zdb"
.endc
