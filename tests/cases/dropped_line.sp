* divider with a capacitor line that ngspice drops
r1 a b 1k
r2 b 0 1k
v1 a 0 1
c2 a
.control
op
let middle = v(b)
print middle
.endc
