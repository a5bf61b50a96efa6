* eight drawn fingers of one switch as Magic writes them, with two MIM units,
* a shorted dummy and wiring
.subckt switch d g s b top
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.9 ps=6.6 w=3 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X4 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X5 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X6 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X7 s g d b sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=6.6 as=0.45 ps=3.3 w=3 l=0.15
X8 top d sky130_fd_pr__cap_mim_m3_1 l=4.03 w=4.03
X9 top d sky130_fd_pr__cap_mim_m3_1 l=4.03 w=4.03
X10 b b sky130_fd_pr__cap_mim_m3_1 l=4.03 w=4.03
C0 top d 2.5f
C1 d top 2.3f
C2 top b 1.0f
C3 d d 0.7f
.ends
