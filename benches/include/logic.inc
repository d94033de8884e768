* The sequencer in Icarus, between bridges with real edges
* The first node of each bracket list is the top bit of the module's vector.
ATOLOGIC [clk_d rstn_d disc_d below_d test_d strobe_d] [l_clk l_rstn l_disc l_below l_test l_strobe] to_logic
ASEQ [l_clk l_rstn l_disc l_below l_test l_strobe] [l_out l_release l_arm l_calen] seq
ATOANALOG [l_out l_release l_arm l_calen] [out_d release_d arm_d calen_d] to_analog
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* With 10 ps the fast corner stopped on "time reversal in Icarus Shim VPI": the analog
* solver rejects a step just after a logic event, which the co-simulation had already taken.
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/qtc_seq.vvp"] delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
