VARBIC bandwidth at 30 dB
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain.inc
.include benches/lib/code.inc
.include benches/lib/chain.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
ac dec 40 1e5 1e9
let vod = v(outp)-v(outn)
meas ac ref_db find vdb(vod) at=1e6
let edge = ref_db - 3
meas ac f3db when vdb(vod)=edge fall=1
meas ac peak_db max vdb(vod)
let bw_mhz = f3db/1e6
let peaking_db = peak_db - ref_db
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
