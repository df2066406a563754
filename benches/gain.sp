VARBIC gain steps at 1 MHz
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain_open.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1

* CHAIN
* the first stage's R_F returns close on its inputs through ammeters
vrfp fb1p inp 0
vrfn fb1n inn 0
xchain vdd 0 inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ xp xn fb1p fb1n xp xn vcmfb vcmfb chain_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
op

* R_F DC CURRENT AT MID-CODE
* the larger of the two, as a share of M2's nominal 150 uA
let irf = abs(i(vrfp))
if abs(i(vrfn)) > irf
  let irf = abs(i(vrfn))
end
let rf_dc_pct = 100*irf/150u
echo "rf_dc_pct = $&rf_dc_pct"

* SIX SETTINGS
* gain is Vod over Iin x 2 kOhm, with 1 A of AC input
foreach g 0 1 2 3 4 5
  alter vgcode dc=$g
  ac lin 1 1e6 1e6
  let gdb = db(v(outp)-v(outn)) - db(2000)
  echo "gain_g$g = $&gdb"
end
.endc
.end
