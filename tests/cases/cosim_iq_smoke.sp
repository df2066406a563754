I/Q trim control in d_cosim against two behavioural quantizers
* expect: code_i=93 code_q=170 trim_cycles=37
* expect: gcode_search=53 pcode_search=27 gcode_after=17 pcode_after=7
* expect: code_i_load=93 code_q_load=200

.func bit(x, n) = floor(x / pow(2, n)) - 2 * floor(x / pow(2, n + 1))
.func on(x) = x > 0.9 ? 1 : 0

* STIMULUS
vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 250n 0 251n 1.8)
vtrim trim 0 pwl(0 0 1037n 0 1038n 1.8)
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 1.8
vload_i load_i 0 0
vload_q load_q 0 pwl(0 0 5300n 0 5301n 1.8 5400n 1.8 5401n 0)

* Written back to Q alone after the search.
.param written=200
bci7 ci7 0 v = 1.8 * bit(written, 7)
bci6 ci6 0 v = 1.8 * bit(written, 6)
bci5 ci5 0 v = 1.8 * bit(written, 5)
bci4 ci4 0 v = 1.8 * bit(written, 4)
bci3 ci3 0 v = 1.8 * bit(written, 3)
bci2 ci2 0 v = 1.8 * bit(written, 2)
bci1 ci1 0 v = 1.8 * bit(written, 1)
bci0 ci0 0 v = 1.8 * bit(written, 0)

* TABLE WRITES
* Entry k is written in the k-th cycle from 300 ns with gain 8 + 9k and phase 2 + 5k, so no
* entry keeps the reset value and every entry differs.
vtw tab_write 0 pwl(0 0 300n 0 301n 1.8 900n 1.8 901n 0)
bslot slot 0 v = min(max(floor((time - 300n) / 100n), 0), 5)
bta2 ta2 0 v = 1.8 * bit(v(slot), 2)
bta1 ta1 0 v = 1.8 * bit(v(slot), 1)
bta0 ta0 0 v = 1.8 * bit(v(slot), 0)
bword word 0 v = 32 * (8 + 9 * v(slot)) + 2 + 5 * v(slot)
btd10 td10 0 v = 1.8 * bit(v(word), 10)
btd9 td9 0 v = 1.8 * bit(v(word), 9)
btd8 td8 0 v = 1.8 * bit(v(word), 8)
btd7 td7 0 v = 1.8 * bit(v(word), 7)
btd6 td6 0 v = 1.8 * bit(v(word), 6)
btd5 td5 0 v = 1.8 * bit(v(word), 5)
btd4 td4 0 v = 1.8 * bit(v(word), 4)
btd3 td3 0 v = 1.8 * bit(v(word), 3)
btd2 td2 0 v = 1.8 * bit(v(word), 2)
btd1 td1 0 v = 1.8 * bit(v(word), 1)
btd0 td0 0 v = 1.8 * bit(v(word), 0)

atodig [clk rst_n trim g2 g1 g0 q_i q_q load_i load_q
+ ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 tab_write ta2 ta1 ta0
+ td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0]
+ [dclk drst_n dtrim dg2 dg1 dg0 dq_i dq_q dload_i dload_q
+ dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dtab_write dta2 dta1 dta0
+ dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4 dtd3 dtd2 dtd1 dtd0] todig
* One threshold on purpose. Between two thresholds the bridge outputs x, and Verilog takes
* 0 to x and x to 1 as two rising edges of clk.
.model todig adc_bridge in_low=0.9 in_high=0.9

* LOGIC
* Vector order follows the wrapper, first element on the most significant bit.
acontrol [dclk drst_n dtrim dg2 dg1 dg0 dq_i dq_q dload_i dload_q
+ dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dtab_write dta2 dta1 dta0
+ dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4 dtd3 dtd2 dtd1 dtd0]
+ [ddi7 ddi6 ddi5 ddi4 ddi3 ddi2 ddi1 ddi0 ddq7 ddq6 ddq5 ddq4 ddq3 ddq2 ddq1 ddq0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dci7o dci6o dci5o dci4o dci3o dci2o dci1o dci0o dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0
+ dgc5 dgc4 dgc3 dgc2 dgc1 dgc0 dpc4 dpc3 dpc2 dpc1 dpc0] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["build/cosim/control_iq_cosim.vvp"]

atoana [ddi7 ddi6 ddi5 ddi4 ddi3 ddi2 ddi1 ddi0 ddq7 ddq6 ddq5 ddq4 ddq3 ddq2 ddq1 ddq0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dci7o dci6o dci5o dci4o dci3o dci2o dci1o dci0o dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0
+ dgc5 dgc4 dgc3 dgc2 dgc1 dgc0 dpc4 dpc3 dpc2 dpc1 dpc0]
+ [di7 di6 di5 di4 di3 di2 di1 di0 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe trim_done
+ cio7 cio6 cio5 cio4 cio3 cio2 cio1 cio0 cq7 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ gc5 gc4 gc3 gc2 gc1 gc0 pc4 pc3 pc2 pc1 pc0] toana
.model toana dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* QUANTIZERS
* Each output crosses zero halfway between its target code and the next, so each search must
* end exactly on its own target.
.param target_i=93 target_q=170
bdac_i dac_i 0 v = 128 * on(v(di7)) + 64 * on(v(di6)) + 32 * on(v(di5)) + 16 * on(v(di4))
+ + 8 * on(v(di3)) + 4 * on(v(di2)) + 2 * on(v(di1)) + on(v(di0))
bdac_q dac_q 0 v = 128 * on(v(dq7)) + 64 * on(v(dq6)) + 32 * on(v(dq5)) + 16 * on(v(dq4))
+ + 8 * on(v(dq3)) + 4 * on(v(dq2)) + 2 * on(v(dq1)) + on(v(dq0))
bq_i q_i 0 v = v(dac_i) > target_i + 0.5 ? 1.8 : 0
bq_q q_q 0 v = v(dac_q) > target_q + 0.5 ? 1.8 : 0

* READOUT
bresult_i result_i 0 v = 128 * on(v(cio7)) + 64 * on(v(cio6)) + 32 * on(v(cio5))
+ + 16 * on(v(cio4)) + 8 * on(v(cio3)) + 4 * on(v(cio2)) + 2 * on(v(cio1)) + on(v(cio0))
bresult_q result_q 0 v = 128 * on(v(cq7)) + 64 * on(v(cq6)) + 32 * on(v(cq5))
+ + 16 * on(v(cq4)) + 8 * on(v(cq3)) + 4 * on(v(cq2)) + 2 * on(v(cq1)) + on(v(cq0))
bgain gain 0 v = 32 * on(v(gc5)) + 16 * on(v(gc4)) + 8 * on(v(gc3)) + 4 * on(v(gc2))
+ + 2 * on(v(gc1)) + on(v(gc0))
bphase phase 0 v = 16 * on(v(pc4)) + 8 * on(v(pc3)) + 4 * on(v(pc2)) + 2 * on(v(pc1))
+ + on(v(pc0))

.control
set num_threads=1
option noinit
save trim trim_done load_q result_i result_q gain phase dac_i dac_q
tran 1n 5.6u
meas tran t_trim when v(trim)=0.9 rise=1
meas tran t_done when v(trim_done)=0.9 rise=1
meas tran result_i_level find v(result_i) at=5.2u
meas tran result_q_level find v(result_q) at=5.2u
meas tran gain_search find v(gain) at=3u
meas tran phase_search find v(phase) at=3u
meas tran gain_after find v(gain) at=5.2u
meas tran phase_after find v(phase) at=5.2u
meas tran load_i_level find v(result_i) at=5.5u
meas tran load_q_level find v(result_q) at=5.5u
let code_i = floor(result_i_level + 0.5)
let code_q = floor(result_q_level + 0.5)
* elapsed time rounded up to whole cycles
let trim_cycles = ceil((t_done - t_trim) * 10e6)
let gcode_search = floor(gain_search + 0.5)
let pcode_search = floor(phase_search + 0.5)
let gcode_after = floor(gain_after + 0.5)
let pcode_after = floor(phase_after + 0.5)
let code_i_load = floor(load_i_level + 0.5)
let code_q_load = floor(load_q_level + 0.5)
echo code_i = $&code_i
echo code_q = $&code_q
echo trim_cycles = $&trim_cycles
echo gcode_search = $&gcode_search
echo pcode_search = $&pcode_search
echo gcode_after = $&gcode_after
echo pcode_after = $&pcode_after
echo code_i_load = $&code_i_load
echo code_q_load = $&code_q_load
.endc

.end
