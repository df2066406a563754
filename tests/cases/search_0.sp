Eight-step DC search against a linear DAC with its zero crossing above code 0
* expect: code=0
.param vdd=1.8
vsup vdd 0 {vdd}
.include benches/lib/code.inc
* 3.2 mV a code, crossing zero half a code above the target
bcode code 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
boutp outp 0 v = 0.9 + (v(code) - 0 - 0.5)*1.6m
boutn outn 0 v = 0.9 - (v(code) - 0 - 0.5)*1.6m

.control
set num_threads=1
op
set search_temp = 25
.endc

.include benches/lib/search.inc

.control
op
let vod_mv = 1000*(v(outp)-v(outn))
echo "code = $code"
echo "vod_mv = $&vod_mv"
.endc
.end
