VARBIC gain steps at 1 MHz
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1

.control
set num_threads=1
op

* R_F DC CURRENT AT MID-CODE
let irfp = @r.xchain.xloops.xpga1.xrfp.rbody[i]
let irfn = @r.xchain.xloops.xpga1.xrfn.rbody[i]
let im2p = @m.xchain.xloops.xpga1.xm2p.msky130_fd_pr__nfet_01v8[id]
let im2n = @m.xchain.xloops.xpga1.xm2n.msky130_fd_pr__nfet_01v8[id]
let rf_dc_pct = 100*max(abs(irfp)/im2p, abs(irfn)/im2n)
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
