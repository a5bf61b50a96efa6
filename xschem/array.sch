v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed part: 63 units of 4.03 um square, 2.21 pF at typical, 2.39 pF with the wiring
the same unit as the bits, so the edge term scales alike} 40 -140 0 0 0.2 0.2 {}
T {bit k: 2^k units, drv_n switch 3 um (n) and 6 um (p) a unit, vcm switch an eighth of that, at least 1 um (n) and 2 um (p)
first gate inverter as the vcm switch, second a third of it, each at least 1 um (n) and 2 um (p)
fingers of at least 1 um leave room for two source and drain straps} 300 -140 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 90 0 0 {name=p4 lab=drv_n}
C {iopin.sym} -200 120 0 0 {name=p5 lab=top}
C {ipin.sym} -200 150 0 0 {name=p6 lab=b0}
C {ipin.sym} -200 180 0 0 {name=p7 lab=b1}
C {ipin.sym} -200 210 0 0 {name=p8 lab=b2}
C {ipin.sym} -200 240 0 0 {name=p9 lab=b3}
C {ipin.sym} -200 270 0 0 {name=p10 lab=b4}
C {ipin.sym} -200 300 0 0 {name=p11 lab=b5}
C {ipin.sym} -200 330 0 0 {name=p12 lab=b6}
C {ipin.sym} -200 360 0 0 {name=p13 lab=centre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.03 L=4.03 MF=63 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=drv_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=C2 model=cap_mim_m3_1 W=4.03 L=4.03 MF=6 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 120 0 0 {name=l3 lab=top}
C {lab_pin.sym} 100 180 0 0 {name=l4 lab=vss}
T {spares: 6 units on vss at the edge of the pattern, so every active unit has alike neighbours} 140 140 0 0 0.2 0.2 {}
C {array_bit.sym} 400 0 0 0 {name=xb0 weight=1 length=4.03 wn=3 wp=6 wvn=1 wvp=2 first_n=1 first_p=2 second_n=1 second_p=2 fingers_n=1 fingers_p=1 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 -40 0 0 {name=lb0_vdd lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=lb0_vss lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=lb0_vcm lab=vcm}
C {lab_pin.sym} 320 20 0 0 {name=lb0_drv_n lab=drv_n}
C {lab_pin.sym} 320 40 0 0 {name=lb0_b0 lab=b0}
C {lab_pin.sym} 480 0 0 1 {name=lb0_top lab=top}
C {array_bit.sym} 400 150 0 0 {name=xb1 weight=2 length=4.03 wn=6 wp=12 wvn=1 wvp=2 first_n=1 first_p=2 second_n=1 second_p=2 fingers_n=2 fingers_p=2 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 110 0 0 {name=lb1_vdd lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=lb1_vss lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=lb1_vcm lab=vcm}
C {lab_pin.sym} 320 170 0 0 {name=lb1_drv_n lab=drv_n}
C {lab_pin.sym} 320 190 0 0 {name=lb1_b1 lab=b1}
C {lab_pin.sym} 480 150 0 1 {name=lb1_top lab=top}
C {array_bit.sym} 400 300 0 0 {name=xb2 weight=4 length=4.03 wn=12 wp=24 wvn=1.5 wvp=3 first_n=1.5 first_p=3 second_n=1 second_p=2 fingers_n=4 fingers_p=4 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 260 0 0 {name=lb2_vdd lab=vdd}
C {lab_pin.sym} 320 280 0 0 {name=lb2_vss lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=lb2_vcm lab=vcm}
C {lab_pin.sym} 320 320 0 0 {name=lb2_drv_n lab=drv_n}
C {lab_pin.sym} 320 340 0 0 {name=lb2_b2 lab=b2}
C {lab_pin.sym} 480 300 0 1 {name=lb2_top lab=top}
C {array_bit.sym} 400 450 0 0 {name=xb3 weight=8 length=4.03 wn=24 wp=48 wvn=3 wvp=6 first_n=3 first_p=6 second_n=1 second_p=2 fingers_n=8 fingers_p=8 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 410 0 0 {name=lb3_vdd lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=lb3_vss lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=lb3_vcm lab=vcm}
C {lab_pin.sym} 320 470 0 0 {name=lb3_drv_n lab=drv_n}
C {lab_pin.sym} 320 490 0 0 {name=lb3_b3 lab=b3}
C {lab_pin.sym} 480 450 0 1 {name=lb3_top lab=top}
C {array_bit.sym} 400 600 0 0 {name=xb4 weight=16 length=4.03 wn=48 wp=96 wvn=6 wvp=12 first_n=6 first_p=12 second_n=2 second_p=4 fingers_n=16 fingers_p=16 fingers_vn=2 fingers_vp=2 fingers_first_n=2 fingers_first_p=2 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 560 0 0 {name=lb4_vdd lab=vdd}
C {lab_pin.sym} 320 580 0 0 {name=lb4_vss lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=lb4_vcm lab=vcm}
C {lab_pin.sym} 320 620 0 0 {name=lb4_drv_n lab=drv_n}
C {lab_pin.sym} 320 640 0 0 {name=lb4_b4 lab=b4}
C {lab_pin.sym} 480 600 0 1 {name=lb4_top lab=top}
C {array_bit.sym} 400 750 0 0 {name=xb5 weight=32 length=4.03 wn=96 wp=192 wvn=12 wvp=24 first_n=12 first_p=24 second_n=4 second_p=8 fingers_n=32 fingers_p=32 fingers_vn=4 fingers_vp=4 fingers_first_n=4 fingers_first_p=4 fingers_second_n=2 fingers_second_p=2}
C {lab_pin.sym} 320 710 0 0 {name=lb5_vdd lab=vdd}
C {lab_pin.sym} 320 730 0 0 {name=lb5_vss lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=lb5_vcm lab=vcm}
C {lab_pin.sym} 320 770 0 0 {name=lb5_drv_n lab=drv_n}
C {lab_pin.sym} 320 790 0 0 {name=lb5_b5 lab=b5}
C {lab_pin.sym} 480 750 0 1 {name=lb5_top lab=top}
C {array_bit.sym} 400 900 0 0 {name=xb6 weight=64 length=4.03 wn=192 wp=384 wvn=24 wvp=48 first_n=24 first_p=48 second_n=8 second_p=16 fingers_n=64 fingers_p=64 fingers_vn=8 fingers_vp=8 fingers_first_n=8 fingers_first_p=8 fingers_second_n=4 fingers_second_p=4}
C {lab_pin.sym} 320 860 0 0 {name=lb6_vdd lab=vdd}
C {lab_pin.sym} 320 880 0 0 {name=lb6_vss lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=lb6_vcm lab=vcm}
C {lab_pin.sym} 320 920 0 0 {name=lb6_drv_n lab=drv_n}
C {lab_pin.sym} 320 940 0 0 {name=lb6_b6 lab=b6}
C {lab_pin.sym} 480 900 0 1 {name=lb6_top lab=top}
C {array_bit.sym} 400 1050 0 0 {name=xcentre weight=1 width=2 length=2 wn=3 wp=6 wvn=1 wvp=2 first_n=1 first_p=2 second_n=1 second_p=2 fingers_n=1 fingers_p=1 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1}
C {lab_pin.sym} 320 1010 0 0 {name=lcentre_vdd lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=lcentre_vss lab=vss}
C {lab_pin.sym} 320 1050 0 0 {name=lcentre_vcm lab=vcm}
C {lab_pin.sym} 320 1070 0 0 {name=lcentre_drv_n lab=drv_n}
C {lab_pin.sym} 320 1090 0 0 {name=lcentre_centre lab=centre}
C {lab_pin.sym} 480 1050 0 1 {name=lcentre_top lab=top}
T {centring cell: the kit's smallest MIM (2 um square, 10.3 fF at typical with its wiring), in once done rises
it is under half a step because the search at 5 MHz sees the motional branch as 11.3 fF of extra C0} 540 1060 0 0 0.2 0.2 {}
