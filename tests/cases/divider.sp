* divider
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.control
op
let middle = v(b)
print middle
.endc
