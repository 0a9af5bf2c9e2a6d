.subckt ldo_analog vin vss vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb_tap fb_in drive gate
xsoft vin vss vref vref_int pref armed ldo_soft_start
xbias vin vss ibias irep vtail vbp vbcp vbcn pref vbnf isink vout armed ldo_bias
xcore vin vss vout fb_in vref_int irep vtail vbp vbcp vbcn ibias pref vbnf boost_off drive gate ldo_core
xladder vout fb_tap vss ldo_ladder
xcap vout vss ldo_output_cap
xsink vin vss vout isink sink_10u sink_1m sink_4m ldo_test_sink
xobs vin vss vout tst_out obs_en ldo_observe
.ends ldo_analog

.include ip/ldo_test_logic.spice

.subckt ldo vin vss vout vref ibias tst_rst_n tst_clk tst_din tst_load tst_out boost_off
xpins vin vss tst_rst_n tst_clk tst_din tst_load boost_off ldo_pins
xlogic vin vss tst_rst_n tst_clk tst_din tst_load sink_10u sink_1m sink_4m obs_en ldo_test_logic
xanalog vin vss vout vref ibias sink_10u sink_1m sink_4m obs_en tst_out boost_off fb fb gate gate ldo_analog
.ends ldo
