VARBIC headroom at the output peaks
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15

* SIGNAL DEVICES
set pga1_n = ( xm1p xm1n xm2p xm2n xm3p xm3n xcxp xcxn xsxp xsxn xcs2p xcs2n xss2p xss2n )
set pga1_p = ( xl1p xl1n xk1p xk1n xl3p xl3n )
set pga2_n = ( xm3p xm3n xk1p xk1n xs1p xs1n xokp xokn xofp xofn xocp xocn )
set pga2_p = ( xm1p xm1n xm2p xm2n xsxp xsxn xkxp xkxn xss2p xss2n xks2p xks2n xl3p xl3n xq3p xq3n )

* INPUT FOR 0.4 VPPD
ac lin 1 1meg 1meg
let ipk = 0.2/abs(v(outp)-v(outn))
set ipk = $&ipk
foreach d $pga1_n
  save @m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach d $pga1_p
  save @m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__pfet_01v8[vds] @m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach d $pga2_n
  save @m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach d $pga2_p
  save @m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__pfet_01v8[vds] @m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__pfet_01v8[vdsat]
end
save outp outn

* BOTH PEAKS AND REST
* Vds - Vdsat in mV, the least of the three points
dc iin -$ipk $ipk $ipk
let vod_mv = 1000*(v(outp)-v(outn))
let vod_low_mv = vod_mv[0]
let vod_high_mv = vod_mv[2]
echo "vod_low_mv = $&vod_low_mv"
echo "vod_high_mv = $&vod_high_mv"
let worst = 1e6
foreach d $pga1_n
  let margin = 1000*vecmin(abs(@m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_pga1_$d = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach d $pga1_p
  let margin = 1000*vecmin(abs(@m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchain.xloops.xpga1.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pga1_$d = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach d $pga2_n
  let margin = 1000*vecmin(abs(@m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_pga2_$d = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach d $pga2_p
  let margin = 1000*vecmin(abs(@m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchain.xloops.xpga2.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_pga2_$d = $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "margin_worst_mv = $&worst"
.endc
.end
