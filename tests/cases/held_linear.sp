Code held after the search on a linear chain that drifts 0.1 mV/C
* expect: code=92 offset_mv=7.19..7.21 offset_src1k6_mv=6.79..6.81 offset_src2k4_mv=7.59..7.61 step_25c_mv=3.19..3.21 step_mv=3.19..3.21 ocm_25c_mv=-0.01..0.01 ocm_mv=-0.01..0.01 linear=1 within=1 at_rail=0
.param vdd=1.8
.temp 125
vsup vdd 0 {vdd}
vref iref 0 0.9
.include benches/lib/code.inc
* mixer termination with 1 uA across it, so the offset moves 0.4 mV per 400 Ohm
rsrc inp inn 2k
iin inn inp 1u
bcode code 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
* 3.2 mV a code, crossing zero 0.625 codes below 93.5 at 25 C
bvod vod 0 v = (v(code) - 93.5)*3.2m + (temper - 25)*0.1m + v(inp, inn)
boutp outp 0 v = 0.9 + v(vod)/2
boutn outn 0 v = 0.9 - v(vod)/2

.control
set num_threads=1
op
set search_temp = 25
.endc

.include benches/lib/search.inc
.include benches/lib/held_25c.inc
.include benches/lib/held.inc
.end
