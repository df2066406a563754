VARBIC pair crosstalk from I into Q at 30 dB
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* AGGRESSOR
* I alone is driven; Q's input is its quiet 2 kOhm source
iin_i inn_i inp_i dc 0 ac 1

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15

* A small-signal run, so the ratio holds at any level within I's linear range
* (0.4 Vppd at 2 MHz included). The supply, ground, iref and every digital
* input are ideal here, which leaves the shared bias as the only path from I
* to Q. Coupling through supply and ground resistance, substrate and wiring
* is not in the netlist and is not measured. Note that a nominal pair is
* balanced, so I puts no signal on the bias lines and Q would reject one, and
* the figure lands near the numerical floor.
ac dec 20 1e4 1e8
let vod_i = v(outp_i)-v(outn_i)
let vod_q = v(outp_q)-v(outn_q)
let ratio = vdb(vod_q) - vdb(vod_i)
meas ac crosstalk_db find ratio at=2e6
meas ac crosstalk_band_db max ratio from=1e4 to=25e6
let q_out_uv = 0.2e6*10^(crosstalk_db/20)
echo "q_out_uvpk = $&q_out_uv"
.endc
.end
