* Eiscap top level: sampler, two DAC sides, comparator and SAR logic
* Benches include this file after the leaf cells, spice/cdac.spice and spice/sar_logic.spice.

.subckt eiscap VINP VINN VREF CLK RST_N
+ TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY
+ VDD VSS

* top-plate sampler
Xsampler VINP VINN TOPP TOPN SAMPLE VREF VDD VSS sampler

* DAC sides, P holds the trial code and N its complement
Xdacp TOPP VINP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 SAMPLE
+ TRIMP3 TRIMP2 TRIMP1 TRIMP0 VSS VREF VDD VSS cdac
Xdacn TOPN VINN DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SAMPLE
+ TRIMN3 TRIMN2 TRIMN1 TRIMN0 VREF VREF VDD VSS cdac

* comparator
Xpreamp TOPP TOPN PREP PREN SAMPLE VDD VSS preamp
Xlatch PREP PREN LATCH COMP VDD VSS latch

* conversion logic through d_cosim
Xlogic CLK RST_N COMP SAMPLE LATCH
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY sar_logic
.ends eiscap
