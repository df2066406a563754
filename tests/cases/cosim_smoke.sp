Trim control in d_cosim against a behavioural quantizer
* expect: code=93 trim_cycles=37..40

* STIMULUS
vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 250n 0 251n 1.8)
vtrim trim 0 pwl(0 0 1037n 0 1038n 1.8)
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vload code_load 0 0
vcode_in code_in 0 0

atodig [clk rst_n trim g2 g1 g0 q code_load code_in]
+ [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load dcode_in] todig
* One threshold on purpose. Between two thresholds the bridge outputs x, and Verilog takes
* 0 to x and x to 1 as two rising edges of clk.
.model todig adc_bridge in_low=0.9 in_high=0.9

* LOGIC
* Vector order follows the wrapper, first element on the most significant bit.
acontrol [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load
+ dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["build/cosim/control_cosim.vvp"]

atoana [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [d7 d6 d5 d4 d3 d2 d1 d0
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe trim_done
+ c7 c6 c5 c4 c3 c2 c1 c0] toana
.model toana dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* QUANTIZER
* The output crosses zero halfway between the target code and the next, so the search must
* end exactly on the target.
.param target=93
bdac dac 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
bq q 0 v = v(dac) > target + 0.5 ? 1.8 : 0
bresult result 0 v = (v(c7) > 0.9 ? 128 : 0) + (v(c6) > 0.9 ? 64 : 0) + (v(c5) > 0.9 ? 32 : 0)
+ + (v(c4) > 0.9 ? 16 : 0) + (v(c3) > 0.9 ? 8 : 0) + (v(c2) > 0.9 ? 4 : 0)
+ + (v(c1) > 0.9 ? 2 : 0) + (v(c0) > 0.9 ? 1 : 0)

.control
set num_threads=1
option noinit
save trim trim_done result dac
tran 1n 5.2u
meas tran t_trim when v(trim)=0.9 rise=1
meas tran t_done when v(trim_done)=0.9 rise=1
meas tran result_level find v(result) at=5.1u
let code = floor(result_level + 0.5)
* elapsed time rounded up to whole cycles
let trim_cycles = ceil((t_done - t_trim) * 10e6)
echo code = $&code
echo trim_cycles = $&trim_cycles
.endc

.end
