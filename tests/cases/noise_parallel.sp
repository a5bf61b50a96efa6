two resistors in parallel driven by a test current
iin 0 node dc 0 ac 1
r1 node 0 1k
r2 node 0 3k
.control
noise v(node) iin lin 1 1meg 1meg 1
set filetype=ascii
write noise_parallel.raw all
.endc
.end
