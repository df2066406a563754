VARBIC quantizer offset after auto-zero

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vline line 0 {vdd}
iline line ib 10u

* PHASES
* two decisions a run; the second one counts
ven en 0 pwl 0 0 50n 0 51n {vdd}
vaz az 0 pulse 0 {vdd} 200n 1n 1n 99n 400n
vstrobe strobe 0 pulse 0 {vdd} 400n 1n 1n 99n 400n

* CHAIN OUTPUT
* the load pair's Norton form: 1 kOhm to the centre tap and 1 pF on each side
vcm cm_source 0 {vdd/2}
rcm cm_source ocm 50
vdiff diff 0 dc 0
gp 0 inp diff 0 0.5m
gn inn 0 diff 0 0.5m
rp inp ocm 1k
rn inn ocm 1k
cp inp 0 1p
cn inn 0 1p
cq q 0 10f

xdut vdd 0 inp inn ocm az strobe q en ib quantizer

* TIME STEP
* Breakpoints 20 ps apart where the zero switches open and where the latch
* decides: with the default steps the regeneration is damped and small inputs
* come out wrong.
vstep step 0 pwl 0 0 300n 0 300.02n 1 300.04n 0 300.06n 1 300.08n 0 300.1n 1 300.2n 0 300.3n 1
+ 300.4n 0 300.6n 1 300.8n 0 301n 1 301.5n 0 302n 1 303n 0
+ 400n 0 400.02n 1 400.04n 0 400.06n 1 400.08n 0 400.1n 1 400.2n 0 400.3n 1
+ 400.4n 0 400.6n 1 400.8n 0 401n 1 401.5n 0 402n 1 403n 0
+ 700n 0 700.02n 1 700.04n 0 700.06n 1 700.08n 0 700.1n 1 700.2n 0 700.3n 1
+ 700.4n 0 700.6n 1 700.8n 0 701n 1 701.5n 0 702n 1 703n 0
+ 800n 0 800.02n 1 800.04n 0 800.06n 1 800.08n 0 800.1n 1 800.2n 0 800.3n 1
+ 800.4n 0 800.6n 1 800.8n 0 801n 1 801.5n 0 802n 1 803n 0
rstep step 0 1k

.control
set num_threads=1
option method=gear
.endc

.include benches/lib/qsearch.inc

.control
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
