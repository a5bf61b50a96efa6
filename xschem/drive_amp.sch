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
T {42 kOhm. With CF it filters the bias
cell's noise off the tail and the
output source: the bias cell adds
0.16 pA/rtHz at the TIA input at ss
(noise_breakdown)} 40 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 30 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {5.0 pF to vdd, holds pbias against
the output swing coupled through
the Cgd of M7 and keeps RF's share
at 0.12 pA/rtHz at ss (noise_breakdown)} 40 40 0 0 0.15 0.15 {}
T {INPUT PAIR} 400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5
W=5
L=0.5
nf=1
mult=150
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
T {tail, 50 x MB, 1.07 mA at tt (0.76 at ss_cold, 1.55 mA
at ff_hot_low; drive_loop circuit at its operating point).
It takes 215 uA from the output stage, which raises the
pair's gm at the same power} 660 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
W=5
L=0.35
nf=1
mult=420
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
T {lvt pair, 2100 um near weak
inversion: gm 8.4 mS at tt (6.6 at
ss_cold) sets the input noise, 0.66
pA/rtHz per device at ss in drive_p,
against 0.82 with 900 um
(noise_breakdown). xc2 in both
drivers offsets part of its input
capacitance. The well is on wb} 460 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M2
W=5
L=0.35
nf=1
mult=420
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
L=1
nf=1
mult=60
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
C {lab_pin.sym} 420 30 2 0 {name=l18 sig_type=std_logic lab=s3}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror load, 60 fingers of 6/1 um,
scaled with the tail so that d1
stays at 0.67 V at tt (drive_loop
circuit at its operating point).
The small gate area keeps the
mirror's pole far above 9.88 MHz,
so the tail's noise still cancels
at x1 there} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M4
W=6
L=1
nf=1
mult=60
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
C {lab_pin.sym} 1020 30 2 0 {name=l22 sig_type=std_logic lab=s4}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matches M3} 1060 40 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 1600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M7
W=5
L=0.5
nf=1
mult=128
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
T {output pMOS, 128 fingers, 43 x MB,
0.95 mA at rest at tt and 0.69 mA
at ss_cold. CAB drives its gate from
x1, so it pushes while M6 pulls. Cut
from 1.18 mA to pay for the tail, so
each driver draws 3.72 mW at tt
(power_blocks)} 1860 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6
W=5
L=0.25
nf=1
mult=32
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
T {lvt, 32 fingers of 5/0.25 um, so its
gm comes near M7's and the two halves
cancel most of their second harmonic.
At ff_hot_low with 6.0 pF the sampled
harmonic fell from -2.22 mV with 21
fingers to -0.66 mV (drive_match). x1
then sits up to 62 mV under d1, and drv
14 mV under vcm at ff_hot_low (the
drive_match circuit at its operating
point)} 1860 40 0 0 0.15 0.15 {}
T {COMPENSATION} 2400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -200 0 0 {name=RZ
W=2.0
L=0.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -230 2 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2600 -170 2 0 {name=l34 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2580 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 330 ohm, puts the Miller zero
in the left half plane near the loop
crossing. In a trial with a 1500 um
pair, 460 ohm moved the crossing up
and left 56.5 deg at ff, 330 ohm 71.6.
Both drivers keep 69.0 deg or more at
every corner and crossing (drive_loop)} 2640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 2 0 {name=l36 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2600 30 2 0 {name=l37 sig_type=std_logic lab=out}
T {5.0 pF, GBW 205 MHz at tt and 147 at
ss_cold (drive_loop). 4.6 pF left
62.9 deg at ss_passive_low, and the
second harmonic on drv_n at ss_cold
rose from 0.264 to 0.278 mV with the
step to 5.0 pF (drive_match, CAB of
9.8 pF)} 2640 40 0 0 0.15 0.15 {}
T {CLASS AB} 2400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CAB model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 2 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2600 430 2 0 {name=l50 sig_type=std_logic lab=pgate}
T {12.8 pF, so that M7 takes nearly all
of x1's swing and its signal current
comes near that of M6. At ss_cold with
6.0 pF the second harmonic on drv_n
fell from 0.278 mV with 9.8 pF to
0.258 mV (drive_match, M6 of 21
fingers)} 2640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=RAB
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 370 2 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3000 430 2 0 {name=l52 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2980 400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {about 21 kOhm holds the M7 gate
at ibias, where MB's diode takes
CAB's charge: returned to pbias
over RF, drv's phase took 2 us to
settle (model bench, ss_cold).
Its noise is 0.08 pA/rtHz at ss
(noise_breakdown)} 3040 440 0 0 0.15 0.15 {}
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
T {wb at 0.85 vdd, 8 uA. The body
effect lifts the tail at ff_hot_low,
where the pair keeps 302 mV over the
cycle, and the tail source keeps
329 mV at ss_passive_low (drive_match)} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CWB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 2 0 {name=l60 sig_type=std_logic lab=wb}
C {lab_pin.sym} 1400 430 2 0 {name=l61 sig_type=std_logic lab=vdd}
T {3.2 pF holds wb against the tail's
ripple coupled through the pair's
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
T {MIRROR DEGENERATION} 1600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 400 0 0 {name=R3
W=7.16
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 370 2 0 {name=l62 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1700 430 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R4
W=7.16
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 370 2 0 {name=l65 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2100 430 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 400 0 0 {name=l67 sig_type=std_logic lab=vss}
T {171 ohm, 0.09 V at tt, scaled with
the mirror. In drive_p at ss, M3, M4,
R3 and R4 give 0.36, 0.46, 0.38 and
0.48 pA/rtHz (noise_breakdown). 283
ohm under 96 fingers cut that side's
noise power by 30% but took drv's
offset to -16 mV at ff_hot_low} 1740 440 0 0 0.15 0.15 {}
T {matches R3} 2140 440 0 0 0.15 0.15 {}
