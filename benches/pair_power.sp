VARBIC pair supply power at every gain setting
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
* trims at the codes of pair_codes.inc; neither carries supply current
vgcode gcode 0 pwl(0 0 400n 0 401n 1 800n 1 801n 2 1200n 2 1201n 3 1600n 3 1601n 4 2000n 4 2001n 5)

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15
save vdd i(vdd)
tran 1n 2.4u
let worst = 0
foreach g 0 1 2 3 4 5
  let from = $g*400e-9 + 200e-9
  let to = from + 190e-9
  meas tran idd avg i(vdd) from=$&from to=$&to
  let mw = -1000*idd*v(vdd)[0]
  echo "power_mw_g$g = $&mw"
  if mw > worst
    let worst = mw
  end
end
echo "power_mw = $&worst"
.endc
.end
