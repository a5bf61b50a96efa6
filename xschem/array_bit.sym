v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight width=@width length=@length wn=@wn wp=@wp wvn=@wvn wvp=@wvp first_n=@first_n first_p=@first_p second_n=@second_n second_p=@second_p fingers_n=@fingers_n fingers_p=@fingers_p fingers_vn=@fingers_vn fingers_vp=@fingers_vp fingers_first_n=@fingers_first_n fingers_first_p=@fingers_first_p fingers_second_n=@fingers_second_n fingers_second_p=@fingers_second_p"
template="name=x1 weight=1 width=4.03 length=4.03 wn=0.42 wp=0.84 wvn=0.42 wvp=0.84 first_n=0.42 first_p=0.84 second_n=0.42 second_p=0.84 fingers_n=1 fingers_p=1 fingers_vn=1 fingers_vp=1 fingers_first_n=1 fingers_first_p=1 fingers_second_n=1 fingers_second_p=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=drv_n dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=b dir=in}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
T {@name} -55 -65 0 0 0.2 0.2 {}
T {@symname weight=@weight} -55 55 0 0 0.2 0.2 {}
T {vdd} -55 -45 0 0 0.15 0.15 {}
T {vss} -55 -25 0 0 0.15 0.15 {}
T {vcm} -55 -5 0 0 0.15 0.15 {}
T {drv_n} -55 15 0 0 0.15 0.15 {}
T {b} -55 35 0 0 0.15 0.15 {}
T {top} 55 -5 0 1 0.15 0.15 {}
