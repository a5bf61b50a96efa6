* divider with an unknown command
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.control
op
foo bar
let middle = v(b)
print middle
.endc
