Trim run in d_cosim on a linear behavioural chain whose common mode sits 150 mV high
* expect: code=97 step_mv=3.15..3.17 ocm_error_mv=149.9..150.1 linear=0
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
bvod vod 0 v = 63.2k*((i(vpin) - i(vnin))/2 + (v(dac) - 127.5)*50n)
bocm ocm 0 v = 1.05
bq q 0 v = v(vod) > 0 ? {vdd} : 0
boutp outp 0 v = v(ocm) + v(vod)/2
boutn outn 0 v = v(ocm) - v(vod)/2
.model control_logic d_cosim simulation="ivlng" sim_args=["build/cosim/control_cosim.vvp"]
.include benches/lib/trim.inc
.end
