* sar_logic cosim smoke test: the logic alone around an ideal DAC and comparator

* This deck has no analog block of the macro in it. The ideal DAC and the
* comparator only close the loop so that we can check codes.

.param vdd=1.8
.param lsb={2.4/1024}
.include ../../spice/sar_logic.spice

* Supplies and clock
vclk clk_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
cclk clk 0 20f
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* Inputs, one for each frame at the centre of codes 640, 192, 1019, 512 and 3.
* Reset is released before the first clock edge, and after two edges through the
* logic's synchroniser frame f starts at 156.25 ns + f x 1 us.
vin vin 0 pwl(0 {128.5*lsb}
+ 1166.25n {128.5*lsb} 1167.25n {-319.5*lsb}
+ 2166.25n {-319.5*lsb} 2167.25n {507.5*lsb}
+ 3166.25n {507.5*lsb} 3167.25n {0.5*lsb}
+ 4166.25n {0.5*lsb} 4167.25n {-508.5*lsb})

xlogic clk rst_n comp sample latch
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy
+ sar_logic

* Ideal DAC and comparator
* TOPP - TOPN = vin + 2.4 V (D - 512)/1024, with D read from both DP and DN.
bdac dac 0 v = 1.2/1024 * ((512*(v(dp9)-v(dn9)) + 256*(v(dp8)-v(dn8))
+ + 128*(v(dp7)-v(dn7)) + 64*(v(dp6)-v(dn6)) + 32*(v(dp5)-v(dn5))
+ + 16*(v(dp4)-v(dn4)) + 8*(v(dp3)-v(dn3)) + 4*(v(dp2)-v(dn2))
+ + 2*(v(dp1)-v(dn1)) + (v(dp0)-v(dn0)))/{vdd} - 1)
bcomp comp 0 v = {vdd/2} * (1 + tanh((v(vin) + v(dac))/0.2m))

* Output code
bcode code 0 v = (v(dout9) > {vdd/2} ? 512 : 0) + (v(dout8) > {vdd/2} ? 256 : 0)
+ + (v(dout7) > {vdd/2} ? 128 : 0) + (v(dout6) > {vdd/2} ? 64 : 0)
+ + (v(dout5) > {vdd/2} ? 32 : 0) + (v(dout4) > {vdd/2} ? 16 : 0)
+ + (v(dout3) > {vdd/2} ? 8 : 0) + (v(dout2) > {vdd/2} ? 4 : 0)
+ + (v(dout1) > {vdd/2} ? 2 : 0) + (v(dout0) > {vdd/2} ? 1 : 0)

.control
set num_threads=1
save code drdy
tran 0.2n 5.2u

* Read each frame in the middle of its cycle 14
* The interpolated code can be off by a rounding error, so compare within 0.5.
let expected = vector(5)
let expected[0] = 640
let expected[1] = 192
let expected[2] = 1019
let expected[3] = 512
let expected[4] = 3
let errors = 0
let frame = 0
repeat 5
  let read_time = 156.25e-9 + 62.5e-9 * (16 * frame + 14) + 31.25e-9
  let code_read = -1
  let ready_read = -1
  meas tran code_read find v(code) at=$&read_time
  meas tran ready_read find v(drdy) at=$&read_time
  let want = expected[frame]
  echo "frame $&frame code $&code_read expected $&want"
  if abs(code_read - want) > 0.5
    let errors = errors + 1
  end
  if ready_read < 0.9
    let errors = errors + 1
  end
  let frame = frame + 1
end
echo "smoke_errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc

.end
