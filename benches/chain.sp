VARBIC whole chain: start-up, trim in d_cosim, offset and a tone
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc

* STIMULUS
* en rises after 200 ns of power and trim 2.8 us later, once the DAC has
* settled; the input carries 1.5 uA DC (30 codes) through the trim and a
* 1 uA, 2 MHz tone from 7.5 us
ven en 0 pwl(0 0 200n 0 201n {vdd})
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vtrim trim 0 pwl(0 0 3000n 0 3001n {vdd})
vg2 g2 0 {vdd}
vg1 g1 0 0
vg0 g0 0 {vdd}
vload code_load 0 0
vcode_in code_in 0 0
iin inn inp dc 1.5u sin(1.5u 1u 2meg 7.5u)

* LOGIC
* one bridge threshold: between two, the bridge gives x and Verilog sees two edges
atodig [clk rst_n trim g2 g1 g0 q code_load code_in]
+ [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load dcode_in] todig
.model todig adc_bridge in_low={vdd/2} in_high={vdd/2}
acontrol [dclk drst_n dtrim dg2 dg1 dg0 dq dcode_load
+ dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in dcode_in]
+ [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control_cosim.vvp"]
atoana [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dsel1_x2 dsel1_x4 dsel2_x2 dsel2_x4 dsel2_x8 daz dstrobe dtrim_done
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [d7 d6 d5 d4 d3 d2 d1 d0
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe trim_done
+ c7 c6 c5 c4 c3 c2 c1 c0] toana
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* CODE READOUT
bcode code 0 v = (v(c7) > {vdd/2} ? 128 : 0) + (v(c6) > {vdd/2} ? 64 : 0) + (v(c5) > {vdd/2} ? 32 : 0)
+ + (v(c4) > {vdd/2} ? 16 : 0) + (v(c3) > {vdd/2} ? 8 : 0) + (v(c2) > {vdd/2} ? 4 : 0)
+ + (v(c1) > {vdd/2} ? 2 : 0) + (v(c0) > {vdd/2} ? 1 : 0)

.control
set num_threads=1
option noinit
save vdd outp outn trim trim_done code i(vdd)
tran 1n 8u uic

let half = v(vdd)[0]/2

* TRIM
meas tran t_trim when v(trim)=$&half rise=1
meas tran t_done when v(trim_done)=$&half rise=1
let trim_cycles = ceil((t_done - t_trim) * 10e6)
meas tran code find v(code) at=7.3u
echo "trim_cycles = $&trim_cycles"
echo "code = $&code"

* OFFSET AFTER TRIM
let vod = v(outp)-v(outn)
meas tran vod_avg avg vod from=7.0u to=7.4u
let offset_mv = 1000*abs(vod_avg)
let vod_mv = 1000*vod_avg
echo "vod_mv = $&vod_mv"
echo "offset_mv = $&offset_mv"

* TONE
* 1 uA into 2 kOhm at 30 dB is 63 mV peak at the output
meas tran tone_max max vod from=7.5u to=8.0u
meas tran tone_min min vod from=7.5u to=8.0u
let tone_gain_db = db((tone_max - tone_min)/2/(1u*2000))
echo "tone_gain_db = $&tone_gain_db"

* START-UP AND SUPPLY
meas tran idd_avg avg i(vdd) from=7.0u to=7.4u
let power_mw = -1000*idd_avg*v(vdd)[0]
echo "chain_power_mw = $&power_mw"
.endc
.end
