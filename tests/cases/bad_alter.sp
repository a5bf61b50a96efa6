* divider with an alter of a missing capacitor
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.control
alter creferense 1p
op
let middle = v(b)
print middle
.endc
