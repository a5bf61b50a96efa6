* LINEAR STAND-IN FOR THE READOUT
* The comparator's filtered input moves by slope volts a code for a unit
* sine, crosses zero at the code named crossing, and carries a quadrature
* part from the sine that no code changes. The including deck sets both.
.param vdd = 1.8
vsine sine 0 dc 0 ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vdone done 0 0
xdut sine b0 b1 b2 b3 b4 b5 b6 done stand_in

.subckt stand_in sine b0 b1 b2 b3 b4 b5 b6 done
bcode level 0 v = {slope / vdd} * v(sine) * (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6) - {crossing * vdd})
cquadrature sine quadrature_return 1p
vquadrature quadrature_return 0 0
hquadrature quadrature 0 vquadrature 10k
bsum out 0 v = v(level) + v(quadrature)
xcomparator out 0 filter
.ends

.subckt filter inp inn
rinp inp inp_f 2k
cinp inp_f 0 1p
rinn inn inn_f 2k
cinn inn_f 0 1p
.ends

* CODE AND DONE AFTER THE BALANCE
.control
op
let set_code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6)) / supply
let done_level = v(done)
print set_code done_level
.endc
