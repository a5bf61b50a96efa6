* divider with a subcircuit given too few ports
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.subckt pair a b c
r1 a b 1k
r2 b c 1k
.ends
x1 a 0 pair
.control
op
let middle = v(b)
print middle
.endc
