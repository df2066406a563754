Code held on a linear chain whose output common mode leaves only when hot
* expect: code=92 ocm_25c_mv=-0.01..0.01 ocm_mv=119.9..120.1 step_mv=3.19..3.21 linear=0 within=0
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
* common mode 1.2 mV/C above VDD/2
bvod vod 0 v = (v(code) - 93.5)*3.2m + (temper - 25)*0.1m + v(inp, inn)
bocm ocm 0 v = 0.9 + (temper - 25)*1.2m
boutp outp 0 v = v(ocm) + v(vod)/2
boutn outn 0 v = v(ocm) - v(vod)/2

.control
set num_threads=1
op
set search_temp = 25
.endc

.include benches/lib/search.inc
.include benches/lib/held_25c.inc
.include benches/lib/held.inc
.end
