v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=ib_drp}
C {iopin.sym} -200 90 0 0 {name=p4 lab=ib_drn}
C {iopin.sym} -200 120 0 0 {name=p5 lab=ib_tia}
C {iopin.sym} -200 150 0 0 {name=p6 lab=ib_pd}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mp2 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 120 30 0 1 {name=l_Mp2_d lab=pg}
C {lab_pin.sym} 80 0 0 0 {name=l_Mp2_g lab=pg}
C {lab_pin.sym} 120 -30 0 1 {name=l_Mp2_s lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l_Mp2_b lab=vdd}
T {mirror diode, wide so its Vsg stays near 0.8 V} 140 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mp1 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 320 30 0 1 {name=l_Mp1_d lab=ng}
C {lab_pin.sym} 280 0 0 0 {name=l_Mp1_g lab=pg}
C {lab_pin.sym} 320 -30 0 1 {name=l_Mp1_s lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l_Mp1_b lab=vdd}
T {mirror, equal to Mp2} 340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mn2 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 120 170 0 1 {name=l_Mn2_d lab=pg}
C {lab_pin.sym} 80 200 0 0 {name=l_Mn2_g lab=ng}
C {lab_pin.sym} 120 230 0 1 {name=l_Mn2_s lab=rs}
C {lab_pin.sym} 120 200 0 1 {name=l_Mn2_b lab=vss}
T {4x Mn1: sets the current with Rs, 22.8 uA at tt} 140 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mn1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 320 170 0 1 {name=l_Mn1_d lab=ng}
C {lab_pin.sym} 280 200 0 0 {name=l_Mn1_g lab=ng}
C {lab_pin.sym} 320 230 0 1 {name=l_Mn1_s lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l_Mn1_b lab=vss}
T {reference diode, W/L of 4 keeps the sinks out of triode at 1.62 V} 340 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=Rs W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l_rs_p lab=rs}
C {lab_pin.sym} 100 430 0 0 {name=l_rs_m lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l_rs_b lab=vss}
T {Rs near 3.7 kOhm sets 22.8 uA at tt, 17.2 at ss_cold, 21.6 at ss and 27.0 at ff (gm of Mn1 near 2/Rs; idle readout, schematic)} 140 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Ms1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 30 0 1 {name=l_Ms1_d lab=su}
C {lab_pin.sym} 480 0 0 0 {name=l_Ms1_g lab=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l_Ms1_s lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l_Ms1_b lab=vdd}
T {start-up pull-up, 0.38 to 1.14 uA once the bias runs (0.68 at tt, idle readout), L = 16 because L = 20 fails the model check at ss} 540 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Ms2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 170 0 1 {name=l_Ms2_d lab=su}
C {lab_pin.sym} 480 200 0 0 {name=l_Ms2_g lab=ng}
C {lab_pin.sym} 520 230 0 1 {name=l_Ms2_s lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l_Ms2_b lab=vss}
T {start-up sense, overpowers Ms1 once ng is up} 540 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Ms3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 720 170 0 1 {name=l_Ms3_d lab=pg}
C {lab_pin.sym} 680 200 0 0 {name=l_Ms3_g lab=su}
C {lab_pin.sym} 720 230 0 1 {name=l_Ms3_s lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l_Ms3_b lab=vss}
T {start-up kick on the pMOS gates} 740 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mo0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 920 170 0 1 {name=l_Mo0_d lab=ib_drp}
C {lab_pin.sym} 880 200 0 0 {name=l_Mo0_g lab=ng}
C {lab_pin.sym} 920 230 0 1 {name=l_Mo0_s lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l_Mo0_b lab=vss}
T {sink equal to Mn1, 22.6 uA into drive_p at tt (16.7 at ss_cold, 27.1 at ff)} 940 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mo1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1120 170 0 1 {name=l_Mo1_d lab=ib_drn}
C {lab_pin.sym} 1080 200 0 0 {name=l_Mo1_g lab=ng}
C {lab_pin.sym} 1120 230 0 1 {name=l_Mo1_s lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l_Mo1_b lab=vss}
T {sink equal to Mn1, 22.6 uA into drive_n at tt (16.7 at ss_cold, 27.1 at ff)} 1140 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=Mo2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1320 170 0 1 {name=l_Mo2_d lab=ib_tia}
C {lab_pin.sym} 1280 200 0 0 {name=l_Mo2_g lab=ng}
C {lab_pin.sym} 1320 230 0 1 {name=l_Mo2_s lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l_Mo2_b lab=vss}
T {sink equal to Mn1, 23.2 uA into the TIA at tt (17.2 at ss_cold, 27.8 at ff)} 1340 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mo3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1520 170 0 1 {name=l_Mo3_d lab=ib_pd}
C {lab_pin.sym} 1480 200 0 0 {name=l_Mo3_g lab=ng}
C {lab_pin.sym} 1520 230 0 1 {name=l_Mo3_s lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l_Mo3_b lab=vss}
T {sink equal to Mn1, 22.5 uA into the peak detector at tt (16.6 at ss_cold, 27.0 at ff)} 1540 235 0 0 0.15 0.15 {}
C {capa.sym} 900 400 0 0 {name=cwire_ib_drp value=20f m=1}
C {lab_pin.sym} 900 370 0 0 {name=l_cw_ib_drp_p lab=ib_drp}
C {lab_pin.sym} 900 430 0 0 {name=l_cw_ib_drp_m lab=vss}
C {capa.sym} 1100 400 0 0 {name=cwire_ib_drn value=20f m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l_cw_ib_drn_p lab=ib_drn}
C {lab_pin.sym} 1100 430 0 0 {name=l_cw_ib_drn_m lab=vss}
C {capa.sym} 1300 400 0 0 {name=cwire_ib_tia value=20f m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l_cw_ib_tia_p lab=ib_tia}
C {lab_pin.sym} 1300 430 0 0 {name=l_cw_ib_tia_m lab=vss}
C {capa.sym} 1500 400 0 0 {name=cwire_ib_pd value=20f m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l_cw_ib_pd_p lab=ib_pd}
C {lab_pin.sym} 1500 430 0 0 {name=l_cw_ib_pd_m lab=vss}
T {wire loads until drawn: each bias line runs about 200 um to its block} 900 460 0 0 0.15 0.15 {}
