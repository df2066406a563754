VARBIC frequency response at each gain setting
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain.inc
.include benches/lib/code.inc
.include benches/lib/chain.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 0
iin inn inp dc 0 ac 1

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15
set wr_singlescale
set wr_vecnames

* SIX SETTINGS
* gain is Vod over Iin x 2 kOhm, one file a setting in the run's folder
foreach g 0 1 2 3 4 5
  alter vgcode dc=$g
  ac dec 20 1e5 1e9
  let gain_db = db(v(outp)-v(outn)) - db(2000)
  let phase_deg = 180/pi*cph(v(outp)-v(outn))
  wrdata response_g{$g}.txt gain_db phase_deg
  meas ac gain_1mhz_g$g find gain_db at=1e6
end
.endc
.end
