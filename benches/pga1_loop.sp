VARBIC first-stage loops
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain_open.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* PROBES
* between the R_F returns and the stage inputs, where the chain closes them
vprp fb1p inp dc 0 ac 1
vprn fb1n inn dc 0 ac 1
iprp 0 inp dc 0 ac 0
iprn 0 inn dc 0 ac 0
xchain vdd 0 inp inn outp outn iref en d0 d1 d2 d3 d4 d5 d6 d7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ xp xn fb1p fb1n xp xn vcmfb vcmfb chain_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
set settings = ( 0 1 2 5 )
set halves = ( 1 -1 )
* the output loads that the datasheet allows, none and 1 pF on each output
set loads = ( 0 1000 )
set loadcaps = ( clp cln )
set yp = inp
.endc

.include benches/lib/tian.inc
.end
