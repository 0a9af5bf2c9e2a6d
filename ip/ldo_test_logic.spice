.subckt ldo_test_logic vin vss tst_rst_n tst_clk tst_din tst_load sink_10u sink_1m sink_4m obs_en

* wire load, pad to buffer
cw_rst tst_rst_n vss 20f
cw_clk tst_clk vss 20f
cw_din tst_din vss 20f
cw_load tst_load vss 20f

* input buffers, inv_1 sizes
xrst_n1 rst_b tst_rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrst_p1 rst_b tst_rst_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_n2 rst_t rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrst_p2 rst_t rst_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xclk_n1 clk_b tst_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_p1 clk_b tst_clk vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_n2 clk_t clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclk_p2 clk_t clk_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdin_n1 din_b tst_din vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdin_p1 din_b tst_din vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdin_n2 din_t din_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdin_p2 din_t din_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xload_n1 load_b tst_load vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xload_p1 load_b tst_load vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n2 load_t load_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xload_p2 load_t load_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* into the logic
* each input is read as the difference of its true and complement buffer
* outputs, so the threshold follows vin as a cell's would. One threshold and no
* unknown band, because 0 to x to 1 would clock the flip-flops twice.
abuf_in [%vd(rst_t rst_b) %vd(clk_t clk_b) %vd(din_t din_b) %vd(load_t load_b)]
+ [d_rst_n d_clk d_din d_load] ldo_test_logic_in
.model ldo_test_logic_in adc_bridge in_low=0.1 in_high=0.1

* logic
acore [d_rst_n d_clk d_din d_load] [d_sink_10u d_sink_1m d_sink_4m d_obs_en] ldo_test_logic_rtl
.model ldo_test_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_test_logic.vvp"]

* out of the logic
* the bridge's high level is the highest supply, so the output stage's pmos is
* off at every vin. The co-simulation runs once a process: a second analysis in
* the same deck finds no ports and leaves these outputs low.
aout [d_sink_10u d_sink_1m d_sink_4m d_obs_en] [q_sink_10u q_sink_1m q_sink_4m q_obs_en] ldo_test_logic_out
.model ldo_test_logic_out dac_bridge out_low=0 out_high=1.95 out_undef=0.975 t_rise=0.2n t_fall=0.2n

* output stages, buf_2 sizes
x10u_n1 s10u_b q_sink_10u vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
x10u_p1 s10u_b q_sink_10u vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x10u_n2 sink_10u s10u_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
x10u_p2 sink_10u s10u_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

x1m_n1 s1m_b q_sink_1m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
x1m_p1 s1m_b q_sink_1m vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1m_n2 sink_1m s1m_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
x1m_p2 sink_1m s1m_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

x4m_n1 s4m_b q_sink_4m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
x4m_p1 s4m_b q_sink_4m vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4m_n2 sink_4m s4m_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
x4m_p2 sink_4m s4m_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xobs_n1 obs_b q_obs_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xobs_p1 obs_b q_obs_en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xobs_n2 obs_en obs_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xobs_p2 obs_en obs_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load, logic to the sink and the switch
cw_10u sink_10u vss 30f
cw_1m sink_1m vss 30f
cw_4m sink_4m vss 30f
cw_obs obs_en vss 30f

.ends ldo_test_logic
