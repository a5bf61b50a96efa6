v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=in}
C {opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=fb}
T {BIAS AND TAIL} -20 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -430 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 2 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the bias cell's sink on ibias, 23.2 uA at tt (17.2 at ss_cold, 27.8 at ff; idle readout, schematic), unit of both mirrors} 70 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MT
W=600
L=0.5
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -280 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -220 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {60 units, a 1.32 mA tail at tt (0.83 mA at ss_cold, 1.68 mA at ff). Twice the first cut's current halves the noise of the pair and the mirror at the input} 70 -230 0 0 0.15 0.15 {}
T {INPUT PAIR AND LOAD} 380 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M1
W=600
L=0.35
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -430 2 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -370 2 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -400 2 0 {name=l12 sig_type=std_logic lab=tail}
T {662 uA at tt (414 at ss_cold) near weak inversion, gm 7.7 mS at tt for low noise, lvt for headroom at ss_cold} 470 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2
W=600
L=0.35
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -280 2 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 -220 2 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -250 2 0 {name=l16 sig_type=std_logic lab=tail}
T {matches M1} 470 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3
W=60
L=1
nf=12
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
C {lab_pin.sym} 420 -130 2 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -70 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 2 0 {name=l20 sig_type=std_logic lab=vss}
T {scaled with the pair, so n1 stays at n2 with M6 unchanged, and a gm well under the pair keeps its noise low} 470 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M4
W=60
L=1
nf=12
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
C {lab_pin.sym} 420 20 2 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 50 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 80 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 50 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 470 70 0 0 0.15 0.15 {}
T {BIAS FILTER} -20 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RB
W=0.35
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 2 0 {name=l47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 280 2 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 250 0 0 {name=l49 sig_type=std_logic lab=vss}
T {42 kOhm, with CB and the MT and M7 gates a pole near 0.6 MHz keeps the bias cell's noise off the tail and the output source} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 2 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 430 2 0 {name=l51 sig_type=std_logic lab=vdd}
T {1.8 pF to vdd} 40 440 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 880 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M6
W=140
L=1
nf=28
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
C {lab_pin.sym} 920 -430 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 -370 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 2 0 {name=l28 sig_type=std_logic lab=vss}
T {1.55 mA at tt, the same L and width per unit current as M3, so n2 sits within 0.2 mV of n1 at tt for zero systematic offset} 970 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=M7
W=600
L=0.5
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -280 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -220 2 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -250 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {60 units, 1.55 mA at tt (1.09 mA at ss_cold), lvt leaves 0.3 V above the top of the swing at ss_cold} 970 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CC model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 2 0 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 900 -70 2 0 {name=l34 sig_type=std_logic lab=cz}
T {1.6 pF Miller capacitor, scaled with the pair's gm} 950 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 50 0 0 {name=RZ
W=1.41
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 20 2 0 {name=l35 sig_type=std_logic lab=cz}
C {lab_pin.sym} 900 80 2 0 {name=l36 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 50 0 0 {name=l37 sig_type=std_logic lab=vss}
T {about 500 ohm, moves the Miller zero into the left half plane} 950 70 0 0 0.15 0.15 {}
T {FEEDBACK} 1380 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RF
W=0.35
L=107.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -430 2 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1400 -370 2 0 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 1380 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {112 kOhm, so that Cf sets the gain at 5 and 9.88 MHz. The drivers' second harmonic, made inside their loops, then reaches the sampling instant at 0.09 to 0.9 mV, against 1.8 to 2.9 mV with 18 kOhm (drive_match at the four corners)} 1450 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=CF model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 2 0 {name=l41 sig_type=std_logic lab=in}
C {lab_pin.sym} 1400 -220 2 0 {name=l42 sig_type=std_logic lab=fb}
T {0.85 pF, |Zt| of 29 to 36 kOhm at 5 MHz, which halves the cost of an offset, and 14 to 19 kOhm at 9.88 MHz (tia at the four corners), top plate on in} 1450 -230 0 0 0.15 0.15 {}
T {WIRE LOADS} 1380 -130 0 0 0.3 0.3 {}
C {capa.sym} 1400 -50 0 0 {name=cwire_in m=1 value=20f}
C {lab_pin.sym} 1400 -80 2 0 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 1400 -20 2 0 {name=l44 sig_type=std_logic lab=vss}
T {input bus to the array top plates} 1450 -30 0 0 0.15 0.15 {}
C {capa.sym} 1400 100 0 0 {name=cwire_out m=1 value=15f}
C {lab_pin.sym} 1400 70 2 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 130 2 0 {name=l46 sig_type=std_logic lab=vss}
T {output to comparator and peak detector} 1450 120 0 0 0.15 0.15 {}
