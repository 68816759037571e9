* sar_logic through d_cosim (Icarus), with its bridges
*
* The d_cosim node lists follow the wrapper's vectors, MSB first:
*
* | Vector          | Bits | Nodes, first to last                          |
* |-----------------|------|-----------------------------------------------|
* | in_vec[2:0]     | 3    | CLK RST_N COMP                                |
* | drive_vec[21:0] | 22   | SAMPLE LATCH DP9 ... DP0 DN9 ... DN0          |
* | result_vec[10:0]| 11   | DOUT9 ... DOUT0 DRDY                          |
*
* The bridge outputs drive only the input inverters (gate drivers) of the
* analog blocks, and DOUT and DRDY leave the macro.

.subckt sar_logic CLK RST_N COMP SAMPLE LATCH
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* Inputs
* A single threshold at vdd/2 is used on purpose. A band between in_low and
* in_high gives X on the clock edge, and X counts as a posedge in Verilog.
ain [CLK RST_N COMP] [clk_d rst_n_d comp_d] sar_in_bridge
.model sar_in_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)

* Logic
acore [clk_d rst_n_d comp_d]
+ [sample_d latch_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+ sar_core
* The .vvp path is relative because every bench runs ngspice in its own
* folder with a copy of build/rtl/sar_cosim.vvp.
.model sar_core d_cosim (simulation="ivlng" sim_args=["sar_cosim.vvp"] delay=100p)

* Outputs
aout
+ [sample_d latch_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+ [SAMPLE LATCH DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+  DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY]
+ sar_out_bridge
.model sar_out_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

.ends sar_logic
