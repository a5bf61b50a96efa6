v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -250 0 0 {name=p6 lab=cmp}
T {CLOCK BUFFER} -20 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MC1P
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -370 2 0 {name=l3 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {small first stage, light load on the clock line} 70 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MC1N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 0 {name=l5 sig_type=std_logic lab=clkn}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -270 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {matches MC1P} 70 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MC2P
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -180 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 -120 2 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -150 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the tail and four reset gates, about 30 fF} 70 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MC2N
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vss}
T {matches MC2P} 70 -30 0 0 0.15 0.15 {}
T {INPUT FILTERS} -20 180 0 0 0.3 0.3 {}
T {Equal RC on both inputs takes the kickback of the pair as common mode, whatever drives inp and inn.} -20 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RINP
W=0.69
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 2 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 330 2 0 {name=l18 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {2 kOhm, tau about 2 ns with CINP} 50 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CINP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 420 2 0 {name=l20 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 0 480 2 0 {name=l21 sig_type=std_logic lab=vss}
T {0.97 pF. At ss_cold the pair's kick still pulls both filtered inputs down by 55 to 59 mV within 1 ns of each clock edge near balance, but alike: until the latch regenerates, the differential input shrinks by at most 17% of itself (0.9 mV near balance) and never changes sign (calibration at ss_cold, schematic)} 50 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 250 300 0 0 {name=RINN
W=0.69
L=4.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 270 2 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 330 2 0 {name=l23 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 230 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches RINP} 300 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 450 0 0 {name=CINN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 420 2 0 {name=l25 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 250 480 2 0 {name=l26 sig_type=std_logic lab=vss}
T {matches CINP} 300 470 0 0 0.15 0.15 {}
T {STRONGARM} 430 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MT
W=16
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 270 2 0 {name=l27 sig_type=std_logic lab=tl}
C {lab_pin.sym} 430 300 0 0 {name=l28 sig_type=std_logic lab=ck}
C {lab_pin.sym} 470 330 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 300 2 0 {name=l30 sig_type=std_logic lab=vss}
T {tail switch, wide enough that the pair sets the decision} 520 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 150 0 0 {name=M1
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 470 120 2 0 {name=l31 sig_type=std_logic lab=dn}
C {lab_pin.sym} 430 150 0 0 {name=l32 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 470 180 2 0 {name=l33 sig_type=std_logic lab=tl}
C {lab_pin.sym} 470 150 2 0 {name=l34 sig_type=std_logic lab=vss}
T {32 um2 each, about 1.6 mV sigma with the latch, lvt for overdrive at ss_cold} 520 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 150 0 0 {name=M2
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 770 120 2 0 {name=l35 sig_type=std_logic lab=dp}
C {lab_pin.sym} 730 150 0 0 {name=l36 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 770 180 2 0 {name=l37 sig_type=std_logic lab=tl}
C {lab_pin.sym} 770 150 2 0 {name=l38 sig_type=std_logic lab=vss}
T {matches M1} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M3
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 -30 2 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 430 0 0 0 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 470 30 2 0 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} 470 0 2 0 {name=l42 sig_type=std_logic lab=vss}
T {latch nMOS, L = 0.3 for matching at under 1 ns decision} 520 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 -30 2 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 730 0 0 0 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 30 2 0 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 770 0 2 0 {name=l46 sig_type=std_logic lab=vss}
T {matches M3} 820 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=M5
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 -180 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -150 0 0 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 470 -120 2 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 470 -150 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {latch pMOS, as wide as M3 with the same L} 520 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -150 0 0 {name=M6
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 -180 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -150 0 0 {name=l52 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 -120 2 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 770 -150 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {matches M5} 820 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 -330 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 -300 0 0 {name=l56 sig_type=std_logic lab=ck}
C {lab_pin.sym} 470 -270 2 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 470 -300 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {2 um recharges the output well within the 100 ns low phase} 520 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 -330 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -300 0 0 {name=l60 sig_type=std_logic lab=ck}
C {lab_pin.sym} 770 -270 2 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 770 -300 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {2 um recharges the output well within the 100 ns low phase} 820 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -300 0 0 {name=M9
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1070 -330 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -300 0 0 {name=l64 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1070 -270 2 0 {name=l65 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1070 -300 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {reset of the pair drains, clears the last decision} 1120 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -150 0 0 {name=M10
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1070 -180 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -150 0 0 {name=l68 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1070 -120 2 0 {name=l69 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1070 -150 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {matches M9} 1120 -130 0 0 0.15 0.15 {}
T {OUTPUT BUFFERS} 1430 -480 0 0 0.3 0.3 {}
T {Both latch outputs see the same inverter load whatever the SR state, to avoid a hysteresis of a few mV.} 1430 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=MI1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -430 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 -400 0 0 {name=l72 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1470 -370 2 0 {name=l73 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1470 -400 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {minimum load on outn} 1520 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -300 0 0 {name=MI1N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -330 2 0 {name=l75 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1430 -300 0 0 {name=l76 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1470 -270 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -300 2 0 {name=l78 sig_type=std_logic lab=vss}
T {matches MI1P} 1520 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -150 0 0 {name=MI2P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -180 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 -150 0 0 {name=l80 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1470 -120 2 0 {name=l81 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1470 -150 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {second minimum inverter restores the active-low set} 1520 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -50 0 0 {name=MI2N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -80 2 0 {name=l83 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1430 -50 0 0 {name=l84 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1470 -20 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -50 2 0 {name=l86 sig_type=std_logic lab=vss}
T {matches MI2P} 1520 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -400 0 0 {name=MI3P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -430 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 -400 0 0 {name=l88 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1770 -370 2 0 {name=l89 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1770 -400 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {matches MI1P} 1820 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -300 0 0 {name=MI3N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -330 2 0 {name=l91 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1730 -300 0 0 {name=l92 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1770 -270 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -300 2 0 {name=l94 sig_type=std_logic lab=vss}
T {matches MI1N} 1820 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -150 0 0 {name=MI4P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -180 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 -150 0 0 {name=l96 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1770 -120 2 0 {name=l97 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1770 -150 2 0 {name=l98 sig_type=std_logic lab=vdd}
T {matches MI2P} 1820 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -50 0 0 {name=MI4N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -80 2 0 {name=l99 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1730 -50 0 0 {name=l100 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1770 -20 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -50 2 0 {name=l102 sig_type=std_logic lab=vss}
T {matches MI2N} 1820 -30 0 0 0.15 0.15 {}
T {SR LATCH} 2130 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -400 0 0 {name=MA1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -430 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 -400 0 0 {name=l104 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2170 -370 2 0 {name=l105 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2170 -400 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {NAND of setb and qb, 2 um like every latch device} 2220 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -250 0 0 {name=MA2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -280 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 -250 0 0 {name=l108 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2170 -220 2 0 {name=l109 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2170 -250 2 0 {name=l110 sig_type=std_logic lab=vdd}
T {2 um, drives cmp and one buf_2 in under 0.2 ns} 2220 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -100 0 0 {name=MA3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -130 2 0 {name=l111 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2130 -100 0 0 {name=l112 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2170 -70 2 0 {name=l113 sig_type=std_logic lab=na}
C {lab_pin.sym} 2170 -100 2 0 {name=l114 sig_type=std_logic lab=vss}
T {2 um, two in series about match one pull-up} 2220 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 50 0 0 {name=MA4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 20 2 0 {name=l115 sig_type=std_logic lab=na}
C {lab_pin.sym} 2130 50 0 0 {name=l116 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2170 80 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2170 50 2 0 {name=l118 sig_type=std_logic lab=vss}
T {2 um, two in series about match one pull-up} 2220 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -400 0 0 {name=MB1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2470 -430 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2430 -400 0 0 {name=l120 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2470 -370 2 0 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2470 -400 2 0 {name=l122 sig_type=std_logic lab=vdd}
T {NAND of rstb and cmp, matches MA1} 2520 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -250 0 0 {name=MB2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2470 -280 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2430 -250 0 0 {name=l124 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2470 -220 2 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2470 -250 2 0 {name=l126 sig_type=std_logic lab=vdd}
T {2 um, drives cmp and one buf_2 in under 0.2 ns} 2520 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -100 0 0 {name=MB3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2470 -130 2 0 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2430 -100 0 0 {name=l128 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2470 -70 2 0 {name=l129 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2470 -100 2 0 {name=l130 sig_type=std_logic lab=vss}
T {2 um, two in series about match one pull-up} 2520 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 50 0 0 {name=MB4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2470 20 2 0 {name=l131 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2430 50 0 0 {name=l132 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2470 80 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 50 2 0 {name=l134 sig_type=std_logic lab=vss}
T {2 um, two in series about match one pull-up} 2520 70 0 0 0.15 0.15 {}
T {WIRE LOADS} 2130 180 0 0 0.3 0.3 {}
C {capa.sym} 2150 280 0 0 {name=cwire_ck m=1 value=5f}
C {lab_pin.sym} 2150 250 2 0 {name=l135 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2150 310 2 0 {name=l136 sig_type=std_logic lab=vss}
T {internal clock to tail and resets} 2200 300 0 0 0.15 0.15 {}
C {capa.sym} 2450 280 0 0 {name=cwire_cmp m=1 value=10f}
C {lab_pin.sym} 2450 250 2 0 {name=l137 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2450 310 2 0 {name=l138 sig_type=std_logic lab=vss}
T {output to the logic buffer} 2500 300 0 0 0.15 0.15 {}
