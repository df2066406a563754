VARBIC trimmed offset at 30 dB
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

.control
set num_threads=1
* Every operating point of the chain ends in gmin stepping, so Newton's first
* try is cut short; KLU is faster per step. The chain turns 0.3 uA of error at
* its input into 20 mV at its output, which the default reltol allows on a
* 300 uA branch, so reltol is ten times tighter; a hundred times tighter left
* some operating points with no solution at all. At 1e-4 a few trial codes
* in two of 200 samples still found none, with a singular matrix at a PMOS
* body node, which points to nodes that no device holds at DC. A 1 TOhm shunt
* on every node holds them with 2 pA at most, 4e-5 of one DAC unit; with it
* every operating point of both 200-sample runs converged without the
* transient fallback, and each sample takes less time.
option klu itl1=10 reltol=1e-4 rshunt=1e12
op
let pretrim_mv = 1000*(v(outp)-v(outn))
echo "pretrim_mv = $&pretrim_mv"
set search_temp = 25
.endc

.include benches/lib/search.inc
.include benches/lib/held.inc
.end
