.control
* EIGHT-STEP DC SEARCH
* Eight operating points at the temperature in the variable search_temp, one
* for each trial code on vcode. A higher code makes the output more positive,
* so a trial bit stays while the output is still negative. Leaves the result
* in the variable code and on vcode, and the last trial's code, Vod and output
* common mode in last_trial, last_vod_mv and last_ocm_mv. Needs a plot to
* exist already. Variables are written {$name} because ngspice reads a blank
* and a dollar as a comment in an included file.
* An analysis that finds no operating point leaves no vectors: its comparison
* is false, as a missing decision, and failed_ops counts it for held.inc.
set code = 0
set failed_ops = 0
foreach weight 128 64 32 16 8 4 2 1
  let trial = {$code}+{$weight}
  set trial = {$&trial}
  alter vcode dc={$trial}
  dc temp {$search_temp} {$search_temp} 1
  let vod = v(outp)-v(outn)
  let failed = {$failed_ops} + 1
  if length(vod) > 0
    let failed = {$failed_ops}
  end
  set failed_ops = {$&failed}
  let vod_mv = 1000*vod
  let ocm_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
  set last_trial = {$trial}
  set last_vod_mv = {$&vod_mv}
  set last_ocm_mv = {$&ocm_mv}
  if vod < 0
    set code = {$trial}
  end
end
alter vcode dc={$code}
.endc
