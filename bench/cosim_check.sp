Co-simulation smoke test of sar_logic with a behavioural comparator

.param vdd=1.8
.param c0=4.15
.param seen={c0 + 0.0113}

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sar_logic.spice

vsupply vdd 0 {vdd}

* CLOCK AND RESET
vclock clk_n 0 pulse({vdd} 0 50n 0.2n 0.2n 99.8n 200n)
xclock_driver clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vreset rst_n 0 pwl(0 0 430n 0 430.2n {vdd})

* COMPARATOR STAND-IN
* Array in pF and TIA output in volts. The net input current goes as
* C0 - 1.08 Carray, and the TIA inverts it before the comparator sees it.
barray carray 0 v=2.4 + 0.035*(u(v(b0)-0.9) + 2*u(v(b1)-0.9) + 4*u(v(b2)-0.9)
+ + 8*u(v(b3)-0.9) + 16*u(v(b4)-0.9) + 32*u(v(b5)-0.9) + 64*u(v(b6)-0.9))
btia tia 0 v=0.9 - 0.5*({seen} - 1.08*v(carray))
bcomparator cmp_ideal 0 v={vdd}*u(v(tia) - 0.9)
rcomparator cmp_ideal cmp 2k
ccomparator cmp 0 50f

xlogic vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 b5 b6 done sat sar_logic

.control
set num_threads=1
save clk rst_n cmp done sat b0 b1 b2 b3 b4 b5 b6
tran 0.1n 6u
meas tran done_at when v(done)=0.9 rise=1
let last = length(time) - 1
let code = (v(b0)[last] gt 0.9) + 2*(v(b1)[last] gt 0.9) + 4*(v(b2)[last] gt 0.9) + 8*(v(b3)[last] gt 0.9) + 16*(v(b4)[last] gt 0.9) + 32*(v(b5)[last] gt 0.9) + 64*(v(b6)[last] gt 0.9)
let done_level = v(done)[last] gt 0.9
let sat_level = v(sat)[last] gt 0.9
let clocks = (done_at - 430n) / 200n
echo "code = $&code"
echo "done = $&done_level"
echo "sat = $&sat_level"
echo "clocks_to_done = $&clocks"
.endc

.end
