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
T {BIAS AND TAIL} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB
W=30
L=1
nf=3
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
T {bias diode for the bias cell's sink,
23.2 uA at tt (17.1 at ss_cold, 33.1 at
ff_hot_low; tia bench). L = 1 um and 10
um fingers as in MT and M7, because the
ratio follows the finger width} 60 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MT
W=3600
L=1
nf=360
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
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -170 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {120 units, a 2.68 mA tail at tt (1.81 mA
at ss_cold, 3.95 mA at ff_hot_low). The
width keeps it in saturation with 0.19 V
across it at ss_passive_low (tia bench's
operating point)} 60 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB
W=0.35
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 2 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 2 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {42 kOhm, with the gates of MT and M7 (17
pF at tt) a pole near 0.22 MHz keeps the
bias cell's noise off the tail and the
output stage} 40 -40 0 0 0.15 0.15 {}
T {INPUT PAIR AND LOAD} 680 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M1
W=2000
L=0.5
nf=400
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
C {lab_pin.sym} 720 -430 2 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -400 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 720 -370 2 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 -400 2 0 {name=l15 sig_type=std_logic lab=tail}
T {1.34 mA at tt, gm 16.5 mS. L = 0.5 um
for a first-stage gain near 20 and a
higher tail, which leaves the pair 0.26
V at ff_hot_low (tia bench's operating
point)} 760 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M2
W=2000
L=0.5
nf=400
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
C {lab_pin.sym} 720 -230 2 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -200 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 -170 2 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 -200 2 0 {name=l19 sig_type=std_logic lab=tail}
T {matches M1} 760 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3
W=1200
L=1
nf=120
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
C {lab_pin.sym} 720 -30 2 0 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 30 2 0 {name=l22 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 0 2 0 {name=l23 sig_type=std_logic lab=vss}
T {lvt near weak inversion over R3, so the
load's noise is mostly the resistors'.
M3, M4, R3 and R4 give 1.0 pA/rtHz at ss
against 1.65 from the pair
(noise_breakdown)} 760 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M4
W=1200
L=1
nf=120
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
C {lab_pin.sym} 720 170 2 0 {name=l24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 200 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 230 2 0 {name=l26 sig_type=std_logic lab=s4}
C {lab_pin.sym} 720 200 2 0 {name=l27 sig_type=std_logic lab=vss}
T {matches M3} 760 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R3
W=1.41
L=8.3
model=res_high_po
spiceprefix=X
mult=12}
C {lab_pin.sym} 700 370 2 0 {name=l28 sig_type=std_logic lab=s3}
C {lab_pin.sym} 700 430 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {12 units of 2.2 kOhm in parallel, 183
ohm and 0.24 V at tt. A larger drop
takes the pair under 0.2 V at
ff_hot_low, where this one is 0.32 V} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=R4
W=1.41
L=8.3
model=res_high_po
spiceprefix=X
mult=12}
C {lab_pin.sym} 700 570 2 0 {name=l31 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 630 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l33 sig_type=std_logic lab=vss}
T {matches R3} 740 560 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 1380 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M7
W=900
L=1
nf=90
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
C {lab_pin.sym} 1420 -430 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -370 2 0 {name=l36 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1420 -400 2 0 {name=l37 sig_type=std_logic lab=vdd}
T {a quarter of MT, 0.67 mA at tt} 1460 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M8
W=1000
L=0.5
nf=200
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
C {lab_pin.sym} 1420 -230 2 0 {name=l38 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1380 -200 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 -170 2 0 {name=l40 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 -200 2 0 {name=l41 sig_type=std_logic lab=d7}
T {M2 at half its current, gate on vcm. d7
then sits at the tail's voltage, so M7
copies MT at every corner and out stays
within 0.21 mV of vcm (tia bench, every
corner and crossing). Also cascodes M7} 1460 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M6
W=600
L=1
nf=60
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
C {lab_pin.sym} 1420 -30 2 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l43 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 30 2 0 {name=l44 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1420 0 2 0 {name=l45 sig_type=std_logic lab=vss}
T {half of M4, so that n2 rests on n1} 1460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R6
W=1.41
L=8.3
model=res_high_po
spiceprefix=X
mult=6}
C {lab_pin.sym} 1400 170 2 0 {name=l46 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1400 230 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {6 units, twice R3} 1440 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 2 0 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1400 430 2 0 {name=l50 sig_type=std_logic lab=cz}
T {3.2 pF, scaled with the pair's gm, 83 to
107 degrees over the corners, crossings
and both C0 (tia_loop)} 1450 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RZ
W=1.41
L=13.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 2 0 {name=l51 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1400 630 2 0 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 600 0 0 {name=l53 sig_type=std_logic lab=vss}
T {3.5 kOhm sets the Miller zero low enough
that the op-amp lags only 72 to 79
degrees at 9.88 MHz, which the model's
one-pole fit of the TIA needs (tia
bench's circuit)} 1440 560 0 0 0.15 0.15 {}
T {FEEDBACK} 2080 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -400 0 0 {name=RF
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -430 2 0 {name=l54 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2100 -370 2 0 {name=l55 sig_type=std_logic lab=in}
C {lab_pin.sym} 2080 -400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {215 kOhm, so that Cf sets the gain at 5
and 9.88 MHz and the drivers' second
harmonic reaches the sampling instant at
-0.48 to 1.38 mV (drive_match at the
four corners and ss_passive_low)} 2140 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=CF model=cap_mim_m3_1 W=20.5 L=20.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 2 0 {name=l57 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 -170 2 0 {name=l58 sig_type=std_logic lab=fb}
T {0.85 pF, |Zt| of 30.4 to 40.8 kOhm at 5
MHz and 13.4 to 19.4 kOhm at 9.88 MHz
(tia at the corners and crossings), top
plate on in} 2150 -240 0 0 0.15 0.15 {}
T {WIRE LOADS} 2080 100 0 0 0.3 0.3 {}
C {capa.sym} 2100 200 0 0 {name=cwire_in m=1 value=20f}
C {lab_pin.sym} 2100 170 2 0 {name=l59 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 230 2 0 {name=l60 sig_type=std_logic lab=vss}
T {input bus to the array top plates} 2150 160 0 0 0.15 0.15 {}
C {capa.sym} 2100 400 0 0 {name=cwire_out m=1 value=15f}
C {lab_pin.sym} 2100 370 2 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 430 2 0 {name=l62 sig_type=std_logic lab=vss}
T {output to comparator and peak detector} 2150 360 0 0 0.15 0.15 {}
