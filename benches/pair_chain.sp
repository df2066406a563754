VARBIC I/Q pair: start-up, trim table and offset trim in d_cosim
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control_iq_cosim.vvp"]
.include benches/lib/pair_trim.inc

.control
wrdata pair_transient.txt v(trim) v(trim_done) v(gcode) v(pcode) v(code_i) v(code_q) vod_i vod_q ocm_i ocm_q
.endc
.end
