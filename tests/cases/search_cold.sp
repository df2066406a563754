Eight-step DC search at -40 C against a DAC whose zero crossing moves with temperature
* expect: code=93
.param vdd=1.8
vsup vdd 0 {vdd}
.include benches/lib/code.inc
* crossing half a code above 93 at -40 C and above 40 at 25 C
bcode code 0 v = (v(d7) > 0.9 ? 128 : 0) + (v(d6) > 0.9 ? 64 : 0) + (v(d5) > 0.9 ? 32 : 0)
+ + (v(d4) > 0.9 ? 16 : 0) + (v(d3) > 0.9 ? 8 : 0) + (v(d2) > 0.9 ? 4 : 0)
+ + (v(d1) > 0.9 ? 2 : 0) + (v(d0) > 0.9 ? 1 : 0)
bcross cross 0 v = temper < 0 ? 93.5 : 40.5
boutp outp 0 v = 0.9 + (v(code) - v(cross))*1.6m
boutn outn 0 v = 0.9 - (v(code) - v(cross))*1.6m

.control
set num_threads=1
op
set search_temp = -40
.endc

.include benches/lib/search.inc

.control
echo "code = $code"
.endc
.end
