Trim run in d_cosim on a linear behavioural chain of 30 dB
* expect: code=97 trim_cycles=37..38 offset_mv=1.57..1.59 vod_mv=-1.59..-1.57 step_mv=3.15..3.17 ocm_error_mv=29.9..30.1 linear=1 tone_gain_db=29.9..30.1 input_peak_v=1.29..1.31 output_peak_v=1.64..1.66
.param vdd=1.8
vdd vdd 0 {vdd}
* BEHAVIOURAL CHAIN
* inputs held at 0.35 V through sense sources, with a common start-up bump
vpin inp 0 pwl(0 0.35 1.0u 0.35 1.05u 1.3 1.2u 1.3 1.25u 0.35)
vnin inn 0 pwl(0 0.35 1.0u 0.35 1.05u 1.3 1.2u 1.3 1.25u 0.35)
rsrc inp inn 2k
bdac dac 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
* 63.2 kOhm of transresistance, 3.16 mV a code, crossing zero half a code
* above code 97 with 1.5 uA in; common mode 30 mV above VDD/2, with a
* start-up bump to 1.6 V
bvod vod 0 v = 63.2k*((i(vpin) - i(vnin))/2 + (v(dac) - 127.5)*50n)
bocm ocm 0 v = 0.93 + (time > 1.0u && time < 1.2u ? 0.67 : 0)
bq q 0 v = v(vod) > 0 ? {vdd} : 0
boutp outp 0 v = v(ocm) + v(vod)/2
boutn outn 0 v = v(ocm) - v(vod)/2
.model control_logic d_cosim simulation="ivlng" sim_args=["build/cosim/control_cosim.vvp"]
.include benches/lib/trim.inc
.end
