v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 120 0 0 {name=p5 lab=in}
C {opin.sym} -200 150 0 0 {name=p6 lab=out}
C {ipin.sym} -200 180 0 0 {name=p7 lab=fb}
C {opin.sym} -200 210 0 0 {name=p8 lab=det}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mb1 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 120 30 0 1 {name=l_Mb1_d lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l_Mb1_g lab=ibias}
C {lab_pin.sym} 120 -30 0 1 {name=l_Mb1_s lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l_Mb1_b lab=vdd}
T {bias diode, wide so the bias sink keeps 0.45 V at ss_cold} 140 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mb2 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 320 30 0 1 {name=l_Mb2_d lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=l_Mb2_g lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l_Mb2_s lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l_Mb2_b lab=vdd}
T {copy of the bias for the nMOS tail, equal to Mb1} 340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mb3 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 320 170 0 1 {name=l_Mb3_d lab=nbias}
C {lab_pin.sym} 280 200 0 0 {name=l_Mb3_g lab=nbias}
C {lab_pin.sym} 320 230 0 1 {name=l_Mb3_s lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l_Mb3_b lab=vss}
T {tail mirror diode, equal to Mt} 340 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mt W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 370 0 1 {name=l_Mt_d lab=tail}
C {lab_pin.sym} 480 400 0 0 {name=l_Mt_g lab=nbias}
C {lab_pin.sym} 520 430 0 1 {name=l_Mt_s lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l_Mt_b lab=vss}
T {tail, 20 uA, wide for a Vdsat near 0.1 V under the lvt pair at 1.62 V} 540 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 520 170 0 1 {name=l_M1_d lab=mirror}
C {lab_pin.sym} 480 200 0 0 {name=l_M1_g lab=fb}
C {lab_pin.sym} 520 230 0 1 {name=l_M1_s lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l_M1_b lab=vss}
T {input from the drain; lvt for headroom at 1.62 V} 540 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 720 170 0 1 {name=l_M2_d lab=gate}
C {lab_pin.sym} 680 200 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 720 230 0 1 {name=l_M2_s lab=tail}
C {lab_pin.sym} 720 200 0 1 {name=l_M2_b lab=vss}
T {input from the TIA, equal to M1} 740 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 30 0 1 {name=l_M3_d lab=mirror}
C {lab_pin.sym} 480 0 0 0 {name=l_M3_g lab=mirror}
C {lab_pin.sym} 520 -30 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l_M3_b lab=vdd}
T {load diode} 540 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 720 30 0 1 {name=l_M4_d lab=gate}
C {lab_pin.sym} 680 0 0 0 {name=l_M4_g lab=mirror}
C {lab_pin.sym} 720 -30 0 1 {name=l_M4_s lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l_M4_b lab=vdd}
T {load, drives the charging pMOS} 740 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 920 30 0 1 {name=l_Mc_d lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l_Mc_g lab=gate}
C {lab_pin.sym} 920 -30 0 1 {name=l_Mc_s lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l_Mc_b lab=vdd}
T {charging pMOS, a few uA at each peak} 940 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=Rz W=0.35 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 70 0 0 {name=l_rz_p lab=out}
C {lab_pin.sym} 1100 130 0 0 {name=l_rz_m lab=det}
C {lab_pin.sym} 1080 100 0 0 {name=l_rz_b lab=vss}
T {Rz near 10 kOhm: the tracking loop's zero with Ch, low enough for the peak charging current} 1140 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Ch model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l_ch_p lab=det}
C {lab_pin.sym} 1300 130 0 0 {name=l_ch_m lab=vss}
T {Ch 5 pF, Rb Ch near 2 us} 1340 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=Rb W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 0 {name=l_rb_p lab=det}
C {lab_pin.sym} 1500 130 0 0 {name=l_rb_m lab=vcm}
C {lab_pin.sym} 1480 100 0 0 {name=l_rb_b lab=vss}
T {Rb near 400 kOhm: about 5% droop a period} 1540 100 0 0 0.15 0.15 {}
C {capa.sym} 1100 300 0 0 {name=cwire_in value=20f m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l_cw_p lab=in}
C {lab_pin.sym} 1100 330 0 0 {name=l_cw_m lab=vss}
T {wire load until drawn: the TIA output runs about 150 um to this block} 1140 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Cc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l_cc_p lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l_cc_m lab=gate}
T {Cc 0.2 pF: sets the loop's crossing below the OTA mirror pole} 940 300 0 0 0.15 0.15 {}
