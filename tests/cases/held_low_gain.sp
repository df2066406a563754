Code held on a chain whose gain has collapsed 32 times, as when clamped
* expect: code=92 step_25c_mv=0.09..0.11 step_mv=0.09..0.11 linear=0 within=0 offset_mv=9.90..9.92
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
* 0.1 mV a code: the search still ends near a crossing, but the step is far too small
bvod vod 0 v = (v(code) - 93.5)*0.1m + (temper - 25)*0.1m + v(inp, inn)*0.03125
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
