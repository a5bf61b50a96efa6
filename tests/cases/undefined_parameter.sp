* divider with an undefined parameter
r1 a b {rr}
r2 b 0 1k
v1 a 0 1
.control
op
let middle = v(b)
print middle
.endc
