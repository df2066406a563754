Code held after a search in which one trial finds no operating point
* expect: code=93 failed_ops=1 linear=0 within=0 ngspice_errors=1..99
* The chain of held_last_kept.sp, with a node that has no DC solution while
* the code is 96, the search's third trial: there the current into z jumps
* across zero and never sums to it. The search goes on as the chip would, but
* a sample with a failed operating point is a miss whatever its code and
* offset.
.param vdd=1.8
.temp 125
vsup vdd 0 {vdd}
vref iref 0 0.9
.include benches/lib/code.inc
rsrc inp inn 2k
iin inn inp 1u
bcode code 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
bz 0 z i = (abs(v(code) - 96) < 0.5) ? ((v(z) > 0) ? -1m : 1m) : -1m*v(z)
bvod vod 0 v = (v(code) - 94.5)*3.2m + (temper - 25)*0.1m + v(inp, inn)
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
