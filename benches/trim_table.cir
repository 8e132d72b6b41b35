* 20 MHz transimpedance of every code at the tester condition
ipd cathode iin dc 12u ac 1

.control
save v(outp) v(outn)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 20meg 20meg
  let zdb = db(v(outp) - v(outn))
  echo "table $code $&zdb"
end
.endc
