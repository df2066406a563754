.control
* TIAN PROBE SWEEPS
* For each external load in loads (fF, set on every capacitor named in
* loadcaps), each gain code in settings and each half in halves (1 in phase,
* -1 in antiphase): one sweep with voltage injection on vprp/vprn, one with
* current injection on iprp/iprn. The loop input on the p side is the node in
* yp. Each pair of sweeps goes to <prefix><load>ff_g<code>_cm.txt or _dm.txt
* for figures.py, which reads loop_*.txt; prefix is loop_ unless the deck sets
* it, as a deck that includes this file once for each of its trim codes does.
* Variables are written {$name}: in an included file ngspice reads a blank
* and a dollar as the start of a comment.
let prefix_set = {$?prefix}
if prefix_set = 0
  set prefix = loop_
end
foreach load {$loads}
  let cload = {$load}*1e-15
  foreach cap {$loadcaps}
    alter {$cap} = {$&cload}
  end
  foreach g {$settings}
    alter vgcode dc={$g}
    foreach h {$halves}
      alter vprp acmag=1
      alter vprn acmag={$h}
      alter iprp acmag=0
      alter iprn acmag=0
      ac dec 40 1e5 3e9
      let va = v({$yp})
      let ia = i(vprp)
      set injected = {$curplot}
      let sign = {$h}
      set half = cm
      if sign < 0
        set half = dm
      end
      alter vprp acmag=0
      alter vprn acmag=0
      alter iprp acmag=1
      alter iprn acmag={$h}
      ac dec 40 1e5 3e9
      let vc = v({$yp})
      let ic = i(vprp)
      let va = {$injected}.va
      let ia = {$injected}.ia
      wrdata {$prefix}{$load}ff_g{$g}_{$half}.txt va ia vc ic
      destroy all
    end
  end
end
.endc
