VARBIC trim DAC start-up after en
.include circuits/bias.spice
.include circuits/dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iiref vdd iref 10u
* the dc value holds en high in the operating points at the end
ven en 0 dc {vdd} pwl(0 0 200n 0 201n {vdd})

* BIAS
xbias vdd 0 iref en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ open_pga1 open_pga2 open_cmfb open_dac open_quant bias
* the other lines each land on a diode
xsink_pga1 ib_pga1 ib_pga1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_pga2 ib_pga2 ib_pga2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cmfb ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_quant ib_quant ib_quant 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 {vdd}

* DAC
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 dac_p dac_n dac_ret en ib_dac dac
vip dac_p ip 0
vin dac_n in 0
viret dac_ret iret 0

* FIRST-STAGE INPUTS
* Each output lands on the source of a common-gate NMOS that carries 100 uA, as
* at pga1's inputs. The gate comes from a diode of the same size whose source
* sits at 0.35 V, so the pins stay near 0.35 V at every corner.
irep vdd gcg 100u
xrep gcg gcg vcm 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4
vcm vcm 0 0.35
xcg_p vdd gcg ip 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4
xcg_n vdd gcg in 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4
xcg_ret vdd gcg iret 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4
isink_p ip 0 100u
isink_n in 0 100u
isink_ret iret 0 100u
cp ip 0 0.5p
cn in 0 0.5p
cret iret 0 0.5p

.control
set num_threads=1
* Gear, because trapezoidal ringing on the capacitive output currents moved the 1 % crossing
* by up to 0.2 us.
option method=gear

* DAC NODES
set dac_nodes = ( ib_dac dac_p dac_n dac_ret )
foreach node line refm refs rets sense load1 load2 load3 kick kick_tail enb enbuf
  set dac_nodes = ( $dac_nodes xdac.{$node} )
end
foreach bit 0 1 2 3 4 5 6 7
  foreach node mid source dbar dtrue
    set dac_nodes = ( $dac_nodes xdac.xbit{$bit}.{$node} )
  end
end
save $dac_nodes vdd en i(vip) i(vin) i(viret)
tran 1n 4u

* NODES BEYOND THE RAILS
* every node of the DAC over the whole run, and the floating nodes of the PMOS stacks alone
let low = 1e3
let high = -1e3
set low_node = none
set high_node = none
foreach node $dac_nodes
  let node_min = vecmin(v($node))
  let node_max = vecmax(v($node))
  if node_min < low
    let low = node_min
    set low_node = $node
  end
  if node_max > high
    let high = node_max
    set high_node = $node
  end
end
let stack_low = 1e3
foreach node xdac.refm xdac.refs xdac.rets xdac.xbit0.mid xdac.xbit0.source xdac.xbit7.mid xdac.xbit7.source
  let node_min = vecmin(v($node))
  if node_min < stack_low
    let stack_low = node_min
  end
end
echo "dac_node_min_v = $&low"
echo "dac_node_max_v = $&high"
echo "dac_stack_min_v = $&stack_low"
echo "lowest node $low_node, highest node $high_node"

* SETTLING
* last exit from a 1 % band around the level at 3.5 to 4 us, the later of ip and in
let half = v(vdd)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran ip_final avg i(vip) from=3.5u to=4u
meas tran in_final avg i(vin) from=3.5u to=4u
meas tran ret_final avg i(viret) from=3.5u to=4u
let ip_error = abs(i(vip)/ip_final - 1)
let in_error = abs(i(vin)/in_final - 1)
let ret_error = abs(i(viret)/ret_final - 1)
meas tran ip_settled when ip_error=0.01 cross=last
meas tran in_settled when in_error=0.01 cross=last
meas tran ret_settled when ret_error=0.01 cross=last
let settle_us = 1e6*(max(ip_settled, in_settled) - t_en)
let settle_iret_us = 1e6*(ret_settled - t_en)
let ip_ua = 1e6*ip_final
let iret_ua = 1e6*ret_final
echo "settle_us = $&settle_us"
echo "settle_iret_us = $&settle_iret_us"
echo "ip_ua = $&ip_ua"
echo "iret_ua = $&iret_ua"

* UNIT CURRENT
* codes 0 and 255 on ip, and the midscale step from 127 to 128
let supply = v(vdd)[0]
set supply = $&supply
op
let current = i(vip)
set ip_128 = $&current
alter vd7 0
alter vd6 $supply
alter vd5 $supply
alter vd4 $supply
alter vd3 $supply
alter vd2 $supply
alter vd1 $supply
alter vd0 $supply
op
let current = i(vip)
set ip_127 = $&current
alter vd7 $supply
op
let current = i(vip)
set ip_255 = $&current
alter vd7 0
alter vd6 0
alter vd5 0
alter vd4 0
alter vd3 0
alter vd2 0
alter vd1 0
alter vd0 0
op
let current = i(vip)
set ip_0 = $&current
let unit_na = 1e9*($ip_255 - $ip_0)/255
let step_128_na = 1e9*($ip_128 - $ip_127)
let dnl_128_lsb = step_128_na/unit_na - 1
echo "unit_na = $&unit_na"
echo "step_128_na = $&step_128_na"
echo "dnl_128_lsb = $&dnl_128_lsb"
.endc
.end
