v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
T {BIAS} -440 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB
W=5
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -430 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 22.6 uA at tt (16.7 at
ss_cold, 27.1 at ff; idle readout,
schematic), 1.5 uA/um at tt, so every
pMOS mirror keeps a low Vdsat} 60 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RF
W=0.35
L=41.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 2 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -170 2 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {42 kOhm, with CF and the M5 and
M7 gates a pole near 0.7 MHz keeps
the bias cell's noise off the tail
and the output source} 40 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 30 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {1.8 pF to vdd, holds pbias against
the output swing coupled through
the Cgd of M7} 40 40 0 0 0.15 0.15 {}
T {INPUT PAIR} 400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5
W=5
L=0.5
nf=1
mult=108
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 2 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -430 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -400 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail, 36 x MB, 763 uA at tt (543 at ss_cold, 923 at ff)} 660 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
W=5
L=0.35
nf=1
mult=104
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -170 2 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -230 2 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -200 2 0 {name=l12 sig_type=std_logic lab=wb}
T {lvt pair, 520 um near weak
inversion: gm 5.0 mS at tt (4.0 at
ss_cold) sets the input noise. The well is on wb, so Vsg
rises where the tail falls at ff hot
and drops near the top of the swing
at ss cold} 460 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M2
W=5
L=0.35
nf=1
mult=104
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -170 2 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -230 2 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 -200 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 -200 2 0 {name=l16 sig_type=std_logic lab=wb}
T {matches M1} 1060 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
W=6
L=4
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 30 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror load, L = 4 avoids the 1.6x
thermal noise the models give at
L = 2. W/L of 72 keeps d1 at 0.65 V
at ff, 1.62 V, 85 C, where the bias
cell gives 32.3 uA, so M1 stays
saturated at the bottom of the swing} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M4
W=6
L=4
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 2 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 30 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 1060 40 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 1600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M7
W=5
L=0.5
nf=1
mult=168
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -370 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -430 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 -400 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {output pMOS, 56 x MB, 1.24 mA at
rest at tt and 0.90 mA at ss_cold,
against the 0.56 mA peak that the
1 kOhm network and the array draw
from drive_n in the power bench.
CAB drives its gate from x1, so it
pushes while M6 pulls} 1860 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6
W=5
L=0.15
nf=1
mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 2 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 30 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1820 0 2 0 {name=l32 sig_type=std_logic lab=vss}
T {lvt brings x1 down to about 0.65 V
and tracks the lvt mirror, so M2
keeps 0.4 V or more at the bottom
of the swing. With M7 the output gm
keeps the output pole above the
crossover} 1860 40 0 0 0.15 0.15 {}
T {COMPENSATION} 2400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -200 0 0 {name=RZ
W=1.41
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -230 2 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2600 -170 2 0 {name=l34 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2580 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 0.8 kOhm, puts the Miller
zero in the left half plane near
the loop crossing, with 66 deg or
more for both drivers and the pads} 2640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 2 0 {name=l36 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2600 30 2 0 {name=l37 sig_type=std_logic lab=out}
T {1.94 pF, scaled with the pair gm
for a GBW of 230 MHz at ss} 2640 40 0 0 0.15 0.15 {}
T {CLASS AB} 2400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CAB model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 2 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2600 430 2 0 {name=l50 sig_type=std_logic lab=pgate}
T {1.5 pF, sized so that M7's signal
current comes near that of M6. The
second harmonic on drv_n fell from
0.73 to 0.16 mV at tt. A larger CAB
loads x1 with the M7 gate and costs
phase margin} 2640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=RAB
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 370 2 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3000 430 2 0 {name=l52 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2980 400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {about 190 kOhm holds the M7 gate
at pbias. With CAB and the gate
capacitance the corner is near
0.2 MHz} 3040 440 0 0 0.15 0.15 {}
T {WELL BIAS} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RWT
W=0.35
L=32
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 430 2 0 {name=l55 sig_type=std_logic lab=wb}
C {lab_pin.sym} 580 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RWB
W=0.35
L=183
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 2 0 {name=l57 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1000 430 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l59 sig_type=std_logic lab=vss}
T {wb at 0.85 vdd, 8 uA. The tail runs
from 0.83 V to 1.52 V at 1.62 V, so
the well is reverse biased by up to
0.55 V at the bottom of the swing and
forward biased by 0.15 V at most at
the top, where the junction current
is negligible} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CWB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 2 0 {name=l60 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1400 430 2 0 {name=l61 sig_type=std_logic lab=vdd}
T {3.2 pF holds wb against the tail
swing coupled through the pair's
junctions} 1440 440 0 0 0.15 0.15 {}
T {WIRE LOADS} 3200 -500 0 0 0.3 0.3 {}
C {capa.sym} 3400 -200 0 0 {name=cwire_out
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3400 -230 2 0 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} 3400 -170 2 0 {name=l39 sig_type=std_logic lab=vss}
T {output route to the load} 3430 -160 0 0 0.15 0.15 {}
C {capa.sym} 3800 -200 0 0 {name=cwire_x1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3800 -230 2 0 {name=l40 sig_type=std_logic lab=x1}
C {lab_pin.sym} 3800 -170 2 0 {name=l41 sig_type=std_logic lab=vss}
T {first stage output} 3830 -160 0 0 0.15 0.15 {}
C {capa.sym} 4200 -200 0 0 {name=cwire_tail
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4200 -230 2 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4200 -170 2 0 {name=l43 sig_type=std_logic lab=vss}
T {tail route} 4230 -160 0 0 0.15 0.15 {}
