* STIMULUS
* en rises after 200 ns of power and trim 2.8 us later, once the DAC has
* settled. The input carries 1.5 uA DC (30 codes) through the trim. One clock
* after the offset is read, code_load writes back the neighbouring code, and a
* 1 uA, 2 MHz tone starts at 7.7 us.
ven en 0 pwl(0 0 200n 0 201n {vdd})
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vtrim trim 0 pwl(0 0 3000n 0 3001n {vdd})
vg2 g2 0 {vdd}
vg1 g1 0 0
vg0 g0 0 {vdd}
vload code_load 0 pwl(0 0 7410n 0 7411n {vdd} 7490n {vdd} 7491n 0)
iin inn inp dc 1.5u sin(1.5u 1u 2meg 7.7u)

* LOGIC
* The deck gives the model control_logic, the d_cosim of the built logic.
* One bridge threshold: between two, the bridge gives x and Verilog sees two edges
atodig [clk rst_n trim g2 g1 g0 q code_load ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0]
+ [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0] todig
.model todig adc_bridge in_low={vdd/2} in_high={vdd/2}
acontrol [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load
+ dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] control_logic
atoana [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [d7 d6 d5 d4 d3 d2 d1 d0
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe trim_done
+ c7 c6 c5 c4 c3 c2 c1 c0] toana
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* CODE READOUT AND WRITE-BACK
.include benches/lib/bits.inc
* the tester's side: the code read on c[7:0], and its neighbour (one up, or one
* down from the top code) presented on code_in
bcode code 0 v = (v(c7) > {vdd/2} ? 128 : 0) + (v(c6) > {vdd/2} ? 64 : 0) + (v(c5) > {vdd/2} ? 32 : 0)
+ + (v(c4) > {vdd/2} ? 16 : 0) + (v(c3) > {vdd/2} ? 8 : 0) + (v(c2) > {vdd/2} ? 4 : 0)
+ + (v(c1) > {vdd/2} ? 2 : 0) + (v(c0) > {vdd/2} ? 1 : 0)
bnext next 0 v = floor(v(code) + 0.5) < 255 ? floor(v(code) + 0.5) + 1 : 254
xnext next ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 code_bits

.control
set num_threads=1
option noinit
save vdd inp inn outp outn trim trim_done code next i(vdd)
* steps up to 5 ns where the error control allows: half the time points of a 1 ns
* cap, with the same codes at all five corners (design notes, "The trim transients
* stepped at 1 ns where nothing moved")
tran 1n 8.2u 0 5n uic

let half = v(vdd)[0]/2

* TRIM
meas tran t_trim when v(trim)=$&half rise=1
meas tran t_done when v(trim_done)=$&half rise=1
let trim_cycles = ceil((t_done - t_trim) * 10e6)
meas tran code_read find v(code) at=7.3u
meas tran code_next find v(code) at=7.6u
let found = floor(code_read + 0.5)
echo "trim_cycles = $&trim_cycles"
echo "code = $&found"

* OFFSET AFTER TRIM
let vod = v(outp)-v(outn)
let ocm = (v(outp)+v(outn))/2 - v(vdd)/2
meas tran vod_avg avg vod from=7.0u to=7.4u
meas tran ocm_avg avg ocm from=7.0u to=7.4u
let offset_mv = 1000*abs(vod_avg)
let vod_mv = 1000*vod_avg
let ocm_error_mv = 1000*ocm_avg
echo "vod_mv = $&vod_mv"
echo "offset_mv = $&offset_mv"
echo "ocm_error_mv = $&ocm_error_mv"

* LINEARITY
* the written-back neighbour must move Vod by 3.16 mV a code in the direction
* of the code, and the output common mode must sit within 100 mV of VDD/2
meas tran vod_next avg vod from=7.55u to=7.7u
let direction = floor(code_next + 0.5) - found
let step_mv = 1000*direction*(vod_next - vod_avg)
let linear = (step_mv >= 1.58) & (step_mv <= 6.32) & (abs(ocm_error_mv) <= 100) & (abs(direction) = 1)
echo "step_mv = $&step_mv"
echo "linear = $&linear"

* TONE
* 1 uA into 2 kOhm at 30 dB is 63 mV peak at the output
meas tran tone_max max vod from=7.7u to=8.2u
meas tran tone_min min vod from=7.7u to=8.2u
let tone_gain_db = db((tone_max - tone_min)/2/(1u*2000))
echo "tone_gain_db = $&tone_gain_db"

* START-UP
* the highest the input pins and outputs go between en and the trim
meas tran inp_peak max v(inp) from=0.2u to=3u
meas tran inn_peak max v(inn) from=0.2u to=3u
meas tran outp_peak max v(outp) from=0.2u to=3u
meas tran outn_peak max v(outn) from=0.2u to=3u
let input_peak_v = (inp_peak gt inn_peak)*inp_peak + (inp_peak le inn_peak)*inn_peak
let output_peak_v = (outp_peak gt outn_peak)*outp_peak + (outp_peak le outn_peak)*outn_peak
echo "input_peak_v = $&input_peak_v"
echo "output_peak_v = $&output_peak_v"

* SUPPLY
meas tran idd_avg avg i(vdd) from=7.0u to=7.4u
let power_mw = -1000*idd_avg*v(vdd)[0]
echo "chain_power_mw = $&power_mw"
.endc
