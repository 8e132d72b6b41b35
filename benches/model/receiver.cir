* whole receiver: operating levels, transimpedance and output noise
ipd cathode iin dc 12u ac 1

.control
op
echo "level vtia $&v(xdut.xcore.vtia) cp $&v(xdut.cp) cn $&v(xdut.cn)"
echo "level sp $&v(xdut.sp) sn $&v(xdut.sn) g1p $&v(xdut.g1p) g1n $&v(xdut.g1n)"
echo "level outp $&v(outp) outn $&v(outn)"
ac dec 40 1k 10g
let zreal = real(v(outp) - v(outn))
let zimag = imag(v(outp) - v(outn))
wrdata receiver_ac.txt zreal zimag
noise v(outp, outn) ipd dec 40 1k 1g
setplot noise1
wrdata receiver_noise.txt onoise_spectrum
.endc
