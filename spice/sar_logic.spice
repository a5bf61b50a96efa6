.subckt sar_logic vdd vss clk rst_n cmp b0 b1 b2 b3 b4 b5 b6 done sat

* INPUTS
xclk_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_2
xrst_buffer rst_n vss vss vdd vdd rst_n_buffered sky130_fd_sc_hd__buf_2
xcmp_buffer cmp vss vss vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2
ainputs [clk_buffered rst_n_buffered cmp_buffered] [d_clk d_rst_n d_cmp] logic_in

* SEARCH
* d_cosim maps the first node of each list to the most significant bit.
asearch [d_clk d_rst_n d_cmp] [d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_done d_sat] sar_cosim_model

* OUTPUTS
aoutputs [d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_done d_sat]
+ [a_b6 a_b5 a_b4 a_b3 a_b2 a_b1 a_b0 a_done a_sat] logic_out
xb0_buffer a_b0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xb1_buffer a_b1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xb2_buffer a_b2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xb3_buffer a_b3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xb4_buffer a_b4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xb5_buffer a_b5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xb6_buffer a_b6 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_2
xdone_buffer a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xsat_buffer a_sat vss vss vdd vdd sat sky130_fd_sc_hd__buf_2

* MODELS
* Edges are set to 0.15 ns because the XSPICE bridges default to 1 ns.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.15n fall_delay=0.15n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.15n t_fall=0.15n
.model sar_cosim_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]

.ends sar_logic
