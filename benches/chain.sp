VARBIC whole chain: start-up, trim in d_cosim, offset and a tone
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control_cosim.vvp"]

.control
* DAC NODES
* The stack nodes and the enable buffers of the DAC go furthest beyond the
* rails, and every bit's stack follows bit 7's within 15 mV.
set dac_nodes = ( xbit7.mid xbit7.source refm refs rets enb enbuf )
foreach node $dac_nodes
  save xchain.xloops.xdac.$node
end
.endc

.include benches/lib/trim.inc

.control
* DAC START-UP
* lowest and highest of those nodes between en and the trim
let startup = (time ge 0.2u) and (time le 3u)
let dac_node_min_v = 1e3
let dac_node_max_v = -1e3
foreach node $dac_nodes
  let node_min = vecmin(v(xchain.xloops.xdac.$node) + 1e3*(1 - startup))
  let node_max = vecmax(v(xchain.xloops.xdac.$node) - 1e3*(1 - startup))
  if node_min < dac_node_min_v
    let dac_node_min_v = node_min
  end
  if node_max > dac_node_max_v
    let dac_node_max_v = node_max
  end
end
let below = -1000*dac_node_min_v
let above = 1000*(dac_node_max_v - v(vdd)[0])
let dac_excursion_mv = below
if above > below
  let dac_excursion_mv = above
end
echo "dac_node_min_v = $&dac_node_min_v"
echo "dac_node_max_v = $&dac_node_max_v"
echo "dac_excursion_mv = $&dac_excursion_mv"
wrdata trim_transient.txt v(trim) v(trim_done) v(code) v(outp)-v(outn) v(inp) v(inn)
.endc
.end
