.control
* CODE HELD AT 25 C
* Runs after search.inc, and adds its own analyses that find no operating
* point to failed_ops. A step is taken between the code and its neighbour
* (one up, or one down from the top code) and counts in the direction of a
* higher code. Every analysis makes a new plot, so results are carried between
* them as variables, which held.inc reads after it. Variables are written
* {$name} because ngspice reads a blank and a dollar as a comment in an
* included file.
let found = {$code}
let neighbour = found + 1
if neighbour > 255.5
  let neighbour = 254
end
let direction = neighbour - found
set neighbour = {$&neighbour}
set direction = {$&direction}

* 25 C
* The search's last trial was either the code or its neighbour, so one more
* point gives the step.
let last_trial = {$last_trial}
let last_is_code = last_trial = found
set last_is_code = {$&last_is_code}
set other = {$code}
if last_is_code > 0.5
  set other = {$neighbour}
end
alter vcode dc={$other}
dc temp 25 25 1
let vod_other_mv = 1000*(v(outp)-v(outn))
let failed = {$failed_ops} + 1
if length(vod_other_mv) > 0
  let failed = {$failed_ops}
end
set failed_ops = {$&failed}
let ocm_other_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
let last_vod_mv = {$last_vod_mv}
let last_ocm_mv = {$last_ocm_mv}
let last_is_code = {$last_is_code}
let vod_code_mv = last_is_code*last_vod_mv + (1 - last_is_code)*vod_other_mv
let vod_neighbour_mv = (1 - last_is_code)*last_vod_mv + last_is_code*vod_other_mv
let ocm_code_mv = last_is_code*last_ocm_mv + (1 - last_is_code)*ocm_other_mv
let step_mv = {$direction}*(vod_neighbour_mv - vod_code_mv)
let iref_mv = 1000*v(iref)
set step_25c_mv = {$&step_mv}
set ocm_25c_mv = {$&ocm_code_mv}
set iref_pin_25c_mv = {$&iref_mv}
.endc
