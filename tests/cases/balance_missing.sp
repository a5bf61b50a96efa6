* linear balance, no comparator in the deck
.param vdd = 1.8
vsine sine 0 dc 0 ac 1
rload sine 0 1k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vdone done 0 0
.include ../../bench/balance.inc
.end
