* 20 MHz transimpedance at code 8 without mismatch; its operating point starts the mismatch samples
ipd cathode iin dc 12u ac 1

.control
op
echo "mismatch vbn $&v(xdut.vbn)"
set filetype=ascii
write mismatch_op.raw
ac lin 1 20meg 20meg
let zdb = db(v(outp) - v(outn))
echo "mismatch gain $&zdb"
.endc
