v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weight units of width by length: 35 fF each at typical for a 4.03 um square} 60 -80 0 0 0.2 0.2 {}
T {first inverter drives bn, the M6 and M7 gates (1.3 pF at the MSB)
second drives bp, the M5 and M8 gates (0.5 pF at the MSB)
both scale with weight for edges well under 1 ns at ss_cold} 260 -110 0 0 0.2 0.2 {}
T {drv_n switch: wn and wp scale with weight for an MSB RonC near 0.1 ns at ss_cold} 660 -80 0 0 0.2 0.2 {}
T {vcm switch: an eighth of the width, it only carries the virtual-ground swing} 860 -80 0 0 0.2 0.2 {}
C {iopin.sym} 40 300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 330 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 360 0 0 {name=p3 lab=vcm}
C {iopin.sym} 40 390 0 0 {name=p4 lab=drv_n}
C {iopin.sym} 40 420 0 0 {name=p5 lab=top}
C {ipin.sym} 40 450 0 0 {name=p6 lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=\{width\} L=\{length\} MF=\{weight\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 W=\{first_n/fingers_first_n\} L=0.15 nf=1 mult=\{fingers_first_n\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=bn}
C {lab_pin.sym} 280 100 0 0 {name=l4 lab=b}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=\{first_p/fingers_first_p\} L=0.15 nf=1 mult=\{fingers_first_p\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=bn}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M3 W=\{second_n/fingers_second_n\} L=0.15 nf=1 mult=\{fingers_second_n\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 70 0 1 {name=l11 lab=bp}
C {lab_pin.sym} 480 100 0 0 {name=l12 lab=bn}
C {lab_pin.sym} 520 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 W=\{second_p/fingers_second_p\} L=0.15 nf=1 mult=\{fingers_second_p\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=bn}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=bp}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M5 W=\{wn/fingers_n\} L=0.15 nf=1 mult=\{fingers_n\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=drv_n}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=bp}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=bot}
C {lab_pin.sym} 720 100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M6 W=\{wp/fingers_p\} L=0.35 nf=1 mult=\{fingers_p\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 720 -30 0 1 {name=l23 lab=drv_n}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=bn}
C {lab_pin.sym} 720 30 0 1 {name=l25 lab=bot}
C {lab_pin.sym} 720 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M7 W=\{wvn/fingers_vn\} L=0.15 nf=1 mult=\{fingers_vn\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 920 70 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 880 100 0 0 {name=l28 lab=bn}
C {lab_pin.sym} 920 130 0 1 {name=l29 lab=bot}
C {lab_pin.sym} 920 100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M8 W=\{wvp/fingers_vp\} L=0.35 nf=1 mult=\{fingers_vp\} ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 920 -30 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=bp}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=bot}
C {lab_pin.sym} 920 0 0 1 {name=l34 lab=vdd}
