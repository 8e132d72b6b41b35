* PRBS7 transient, differential output written for the eye and the bit count
.options method=gear reltol=1e-4

.control
save v(outp) v(outn)
tran 25p 283n 0 25p
wrdata prbs.txt v(outp) v(outn)
.endc
