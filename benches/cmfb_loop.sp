VARBIC output common-mode loop
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain_open.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* PROBE
* between the amplifier's vcmfb and the output sinks; the n-side pair is idle
vprp vcmfb_out vcmfb_in dc 0 ac 1
iprp 0 vcmfb_in dc 0 ac 0
vprn idle 0 dc 0 ac 0
iprn 0 idle dc 0 ac 0
xchain vdd 0 inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ xp xn inp inn xp xn vcmfb_out vcmfb_in chain_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
set settings = ( 0 1 2 3 4 5 )
set halves = ( 1 )
* the output loads that the datasheet allows, none and 1 pF on each output
set loads = ( 0 1000 )
set loadcaps = ( clp cln )
set yp = vcmfb_in
.endc

.include benches/lib/tian.inc
.end
