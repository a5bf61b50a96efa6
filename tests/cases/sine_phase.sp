* sine phase against the AC source
vsine source 0 dc 0 ac 1 sin(0 0.5 5meg)
r1 source out 1k
c1 out 0 31.83p
.control
ac lin 1 5meg 5meg
let out_re = real(v(out))
let out_im = imag(v(out))
print out_re out_im
tran 0.1n 1.05u 0 0.1n
meas tran at_crossing find v(out) at=1u
meas tran at_quarter find v(out) at=1.05u
.endc
