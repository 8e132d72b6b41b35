* one gain cell driven differentially at its receiver input levels
vin_p inp 0 dc {v_inp} ac 0.5
vin_n inn 0 dc {v_inn} ac 0.5 180
xgain inp inn vbn outp outn vdd 0 gain_cell

.control
op
echo "level outp $&v(outp) outn $&v(outn)"
ac dec 40 1k 10g
let areal = real(v(outp) - v(outn))
let aimag = imag(v(outp) - v(outn))
wrdata gain_ac.txt areal aimag
noise v(outp, outn) vin_p dec 40 1k 1g
setplot noise1
wrdata gain_noise.txt onoise_spectrum
.endc
