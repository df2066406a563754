VARBIC pair output common-mode loop, Q channel, phase trim at both ends
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair_open.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* PROBE
* between Q's vcmfb and its output sinks; the n-side pair is idle
vprp vcmfb_out_q vcmfb_in_q dc 0 ac 1
iprp 0 vcmfb_in_q dc 0 ac 0
vprn idle 0 dc 0 ac 0
iprn 0 idle dc 0 ac 0
xpair vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_i x1n_i xp_i xn_i x1p_i x1n_i xp_i xn_i vcmfb_i vcmfb_i
+ x1p_q x1n_q xp_q xn_q x1p_q x1n_q xp_q xn_q vcmfb_out_q vcmfb_in_q pair_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15
set settings = ( 0 1 2 3 4 5 )
set halves = ( 1 )
* the output loads that the datasheet allows, none and 1 pF on each output of
* both channels
set loads = ( 0 1000 )
set loadcaps = ( clp_i cln_i clp_q cln_q )
set yp = vcmfb_in_q

* TIAN PROBE SWEEPS
* benches/lib/tian.inc at each end of Q's trims, into
* loop_code<gain code>_<load>ff_g<setting>_<half>.txt: gain and phase codes at
* 0 and 0, the phase trim's off residue alone, then at 63 and 31, its whole
* 0.3 pF on each of Q's outputs. Only Q is probed: I takes the complement, so in
* a nominal run it is Q at its other end.
alter vgtcode dc=0
alter vptcode dc=0
set prefix = loop_code0_
.endc
.include benches/lib/tian.inc

.control
alter vgtcode dc=63
alter vptcode dc=31
set prefix = loop_code63_
.endc
.include benches/lib/tian.inc
.end
