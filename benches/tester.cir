* tester view: a 20 MHz sinusoid on a 12 uA mean at code 8
ipd cathode iin sin(12u {tester_amplitude} 20meg 0 0 0)
.options method=gear reltol=1e-4

.control
save v(outp) v(outn)
tran 200p 300n 0 200p
wrdata tester.txt v(outp) v(outn)
.endc
