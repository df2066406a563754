* STIMULUS
* en rises after 200 ns of power, the tester loads the trim table from 400 ns,
* and trim rises at 3 us, once the DAC has settled. Each channel's input carries
* its own DC current through the trim: 1.5 uA into I and -1.0 uA into Q, 30 and
* 20 codes either side of mid-scale.
ven en 0 pwl(0 0 200n 0 201n {vdd})
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vtrim trim 0 pwl(0 0 3000n 0 3001n {vdd})
iin_i inn_i inp_i dc 1.5u
iin_q inn_q inp_q dc -1.0u

* GAIN SETTING
* g = 2 (12 dB) through the search and after it, then 30 dB from 6.8 us so that
* the offset and the code step are read at the gain the search used
vsetting2 setting2 0 pwl(0 0 6800n 0 6801n {vdd})
vsetting1 setting1 0 pwl(0 {vdd} 6800n {vdd} 6801n 0)
vsetting0 setting0 0 pwl(0 0 6800n 0 6801n {vdd})

* TRIM TABLE
* Entry k is written in the k-th clock from 400 ns with gain code 8 + 9k and
* phase code 2 + 5k, so every entry differs from the others and from reset.
.include benches/lib/bits.inc
vtab_write tab_write 0 pwl(0 0 400n 0 401n {vdd} 1000n {vdd} 1001n 0)
vtab_entry tab_entry 0 pwl(0 0 500n 0 501n 1 600n 1 601n 2 700n 2 701n 3
+ 800n 3 801n 4 900n 4 901n 5)
btab_gain tab_gain 0 v = 8 + 9*v(tab_entry)
btab_phase tab_phase 0 v = 2 + 5*v(tab_entry)
xtab_addr tab_entry ta_unused7 ta_unused6 ta_unused5 ta_unused4 ta_unused3 ta2 ta1 ta0 code_bits
xtab_gain tab_gain tg_unused7 tg_unused6 td10 td9 td8 td7 td6 td5 code_bits
xtab_phase tab_phase tp_unused7 tp_unused6 tp_unused5 td4 td3 td2 td1 td0 code_bits

* WRITE-BACK
* The tester reads each channel's code and presents its neighbour (one up, or
* one down from the top code) on code_in: I's for load_i at 7.25 us, then Q's
* for load_q one clock later.
vload_i load_i 0 pwl(0 0 7210n 0 7211n {vdd} 7290n {vdd} 7291n 0)
vload_q load_q 0 pwl(0 0 7310n 0 7311n {vdd} 7390n {vdd} 7391n 0)
vpick pick 0 pwl(0 0 7300n 0 7301n {vdd})
bcode_i code_i 0 v = (v(ci7) > {vdd/2} ? 128 : 0) + (v(ci6) > {vdd/2} ? 64 : 0) + (v(ci5) > {vdd/2} ? 32 : 0)
+ + (v(ci4) > {vdd/2} ? 16 : 0) + (v(ci3) > {vdd/2} ? 8 : 0) + (v(ci2) > {vdd/2} ? 4 : 0)
+ + (v(ci1) > {vdd/2} ? 2 : 0) + (v(ci0) > {vdd/2} ? 1 : 0)
bcode_q code_q 0 v = (v(cq7) > {vdd/2} ? 128 : 0) + (v(cq6) > {vdd/2} ? 64 : 0) + (v(cq5) > {vdd/2} ? 32 : 0)
+ + (v(cq4) > {vdd/2} ? 16 : 0) + (v(cq3) > {vdd/2} ? 8 : 0) + (v(cq2) > {vdd/2} ? 4 : 0)
+ + (v(cq1) > {vdd/2} ? 2 : 0) + (v(cq0) > {vdd/2} ? 1 : 0)
bnext_i next_i 0 v = floor(v(code_i) + 0.5) < 255 ? floor(v(code_i) + 0.5) + 1 : 254
bnext_q next_q 0 v = floor(v(code_q) + 0.5) < 255 ? floor(v(code_q) + 0.5) + 1 : 254
bcode_in code_in 0 v = v(pick) > {vdd/2} ? v(next_q) : v(next_i)
xcode_in code_in in7 in6 in5 in4 in3 in2 in1 in0 code_bits

* LOGIC
* The deck gives the model control_logic, the d_cosim of the built logic. The
* node lists follow the wrapper's vectors, first node on the top bit.
* One bridge threshold: between two, the bridge gives x and Verilog sees two edges
atodig [clk rst_n trim setting2 setting1 setting0 q_i q_q load_i load_q
+ in7 in6 in5 in4 in3 in2 in1 in0 tab_write ta2 ta1 ta0
+ td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0]
+ [dclk drst_n dtrim dsetting2 dsetting1 dsetting0 dq_i dq_q dload_i dload_q
+ din7 din6 din5 din4 din3 din2 din1 din0 dtab_write dta2 dta1 dta0
+ dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4 dtd3 dtd2 dtd1 dtd0] todig
.model todig adc_bridge in_low={vdd/2} in_high={vdd/2}
acontrol [dclk drst_n dtrim dsetting2 dsetting1 dsetting0 dq_i dq_q dload_i dload_q
+ din7 din6 din5 din4 din3 din2 din1 din0 dtab_write dta2 dta1 dta0
+ dtd10 dtd9 dtd8 dtd7 dtd6 dtd5 dtd4 dtd3 dtd2 dtd1 dtd0]
+ [ddi7 ddi6 ddi5 ddi4 ddi3 ddi2 ddi1 ddi0 ddq7 ddq6 ddq5 ddq4 ddq3 ddq2 ddq1 ddq0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0
+ dg5 dg4 dg3 dg2 dg1 dg0 dp4 dp3 dp2 dp1 dp0] control_logic
atoana [ddi7 ddi6 ddi5 ddi4 ddi3 ddi2 ddi1 ddi0 ddq7 ddq6 ddq5 ddq4 ddq3 ddq2 ddq1 ddq0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0
+ dg5 dg4 dg3 dg2 dg1 dg0 dp4 dp3 dp2 dp1 dp0]
+ [di7 di6 di5 di4 di3 di2 di1 di0 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe trim_done
+ ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq7 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ g5 g4 g3 g2 g1 g0 p4 p3 p2 p1 p0] toana
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* TRIM CODE READOUT
* the gain and phase codes on the pair's trim nodes, as Q takes them
bgcode gcode 0 v = (v(g5) > {vdd/2} ? 32 : 0) + (v(g4) > {vdd/2} ? 16 : 0) + (v(g3) > {vdd/2} ? 8 : 0)
+ + (v(g2) > {vdd/2} ? 4 : 0) + (v(g1) > {vdd/2} ? 2 : 0) + (v(g0) > {vdd/2} ? 1 : 0)
bpcode pcode 0 v = (v(p4) > {vdd/2} ? 16 : 0) + (v(p3) > {vdd/2} ? 8 : 0) + (v(p2) > {vdd/2} ? 4 : 0)
+ + (v(p1) > {vdd/2} ? 2 : 0) + (v(p0) > {vdd/2} ? 1 : 0)

.control
set num_threads=1
option noinit klu rshunt=1e12
save vdd outp_i outn_i outp_q outn_q trim trim_done code_i code_q gcode pcode
* steps up to 5 ns where the error control allows: half the time points of a 1 ns
* cap, with the same codes at all five corners (design notes, "The trim transients
* stepped at 1 ns where nothing moved")
tran 1n 7.6u 0 5n uic

let half = v(vdd)[0]/2

* TRIM
meas tran t_trim when v(trim)=$&half rise=1
meas tran t_done when v(trim_done)=$&half rise=1
let trim_cycles = ceil((t_done - t_trim) * 10e6)
meas tran code_i_read find v(code_i) at=7.2u
meas tran code_q_read find v(code_q) at=7.2u
meas tran code_i_next find v(code_i) at=7.5u
meas tran code_q_next find v(code_q) at=7.5u
let found_i = floor(code_i_read + 0.5)
let found_q = floor(code_q_read + 0.5)
echo "trim_cycles = $&trim_cycles"
echo "code_i = $&found_i"
echo "code_q = $&found_q"

* TRIM TABLE
* Entry 5 (30 dB, codes 53 and 27) must hold from the first trial to trim_done,
* and entry 2 (g = 2, codes 26 and 12) from then until g moves to 30 dB. The
* selects move to 30 dB about 250 ns after trim rises. Comparisons are written
* lt, because a control line reads < as input redirection and drops the let.
let search_from = t_trim + 0.3u
let search_to = t_done - 0.05u
let after_from = t_done + 0.05u
meas tran gcode_search_min min v(gcode) from=$&search_from to=$&search_to
meas tran gcode_search_max max v(gcode) from=$&search_from to=$&search_to
meas tran pcode_search_min min v(pcode) from=$&search_from to=$&search_to
meas tran pcode_search_max max v(pcode) from=$&search_from to=$&search_to
meas tran gcode_after_min min v(gcode) from=$&after_from to=6.79u
meas tran gcode_after_max max v(gcode) from=$&after_from to=6.79u
meas tran pcode_after_min min v(pcode) from=$&after_from to=6.79u
meas tran pcode_after_max max v(pcode) from=$&after_from to=6.79u
let gcode_search = floor(gcode_search_min + 0.5)
let pcode_search = floor(pcode_search_min + 0.5)
let gcode_after = floor(gcode_after_min + 0.5)
let pcode_after = floor(pcode_after_min + 0.5)
let search_steady = (gcode_search_max - gcode_search_min lt 0.5) & (pcode_search_max - pcode_search_min lt 0.5)
let after_steady = (gcode_after_max - gcode_after_min lt 0.5) & (pcode_after_max - pcode_after_min lt 0.5)
let table_ok = search_steady & after_steady & (gcode_search = 53) & (pcode_search = 27) & (gcode_after = 26) & (pcode_after = 12)
echo "gcode_search = $&gcode_search"
echo "pcode_search = $&pcode_search"
echo "gcode_after = $&gcode_after"
echo "pcode_after = $&pcode_after"
echo "table_ok = $&table_ok"

* OFFSET AFTER TRIM
let vod_i = v(outp_i)-v(outn_i)
let vod_q = v(outp_q)-v(outn_q)
let ocm_i = (v(outp_i)+v(outn_i))/2 - v(vdd)/2
let ocm_q = (v(outp_q)+v(outn_q))/2 - v(vdd)/2
meas tran vod_i_avg avg vod_i from=7.0u to=7.2u
meas tran vod_q_avg avg vod_q from=7.0u to=7.2u
meas tran ocm_i_avg avg ocm_i from=7.0u to=7.2u
meas tran ocm_q_avg avg ocm_q from=7.0u to=7.2u
let vod_i_mv = 1000*vod_i_avg
let vod_q_mv = 1000*vod_q_avg
let offset_i_mv = abs(vod_i_mv)
let offset_q_mv = abs(vod_q_mv)
let ocm_error_i_mv = 1000*ocm_i_avg
let ocm_error_q_mv = 1000*ocm_q_avg
echo "vod_i_mv = $&vod_i_mv"
echo "vod_q_mv = $&vod_q_mv"
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "ocm_error_i_mv = $&ocm_error_i_mv"
echo "ocm_error_q_mv = $&ocm_error_q_mv"

* LINEARITY
* each written-back neighbour must move its own Vod by 3.16 mV a code in the
* direction of the code, with the output common mode within 100 mV of VDD/2
meas tran vod_i_next avg vod_i from=7.45u to=7.6u
meas tran vod_q_next avg vod_q from=7.45u to=7.6u
let direction_i = floor(code_i_next + 0.5) - found_i
let direction_q = floor(code_q_next + 0.5) - found_q
let step_i_mv = 1000*direction_i*(vod_i_next - vod_i_avg)
let step_q_mv = 1000*direction_q*(vod_q_next - vod_q_avg)
let linear_i = (step_i_mv >= 1.58) & (step_i_mv <= 6.32) & (abs(ocm_error_i_mv) <= 100) & (abs(direction_i) = 1)
let linear_q = (step_q_mv >= 1.58) & (step_q_mv <= 6.32) & (abs(ocm_error_q_mv) <= 100) & (abs(direction_q) = 1)
echo "step_i_mv = $&step_i_mv"
echo "step_q_mv = $&step_q_mv"
echo "linear_i = $&linear_i"
echo "linear_q = $&linear_q"
.endc
