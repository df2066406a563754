.control
* CODE HELD AT THE CORNER'S TEMPERATURE
* Runs after held_25c.inc, or in a run of its own that first sets the
* variables it reads: code, neighbour, direction, failed_ops, step_25c_mv,
* ocm_25c_mv and iref_pin_25c_mv.

* CORNER
* the mixer's 2 kOhm, then 1.6 and 2.4 kOhm at the code, and the neighbour at
* 2 kOhm; the iref pin's voltage at both temperatures shows that each took
alter vcode dc={$code}
dc rsrc 1.6k 2.4k 0.4k
let vod_mv = 1000*(v(outp)-v(outn))
let failed = {$failed_ops} + 1
if length(vod_mv) = 3
  let failed = {$failed_ops}
end
set failed_ops = {$&failed}
let ocm_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
let offset_at_code_mv = vod_mv[1]
let ocm_at_code_mv = ocm_mv[1]
let iref_at_code_mv = 1000*v(iref)[1]
let offset_low_mv = vod_mv[0]
let offset_high_mv = vod_mv[2]
set offset_mv = {$&offset_at_code_mv}
set offset_src1k6_mv = {$&offset_low_mv}
set offset_src2k4_mv = {$&offset_high_mv}
set ocm_corner_mv = {$&ocm_at_code_mv}
set iref_pin_mv = {$&iref_at_code_mv}
alter vcode dc={$neighbour}
alter rsrc 2k
op
let vod_neighbour_mv = 1000*(v(outp)-v(outn))
let failed = {$failed_ops} + 1
if length(vod_neighbour_mv) > 0
  let failed = {$failed_ops}
end
set failed_ops = {$&failed}
let offset_mv = {$offset_mv}
let step_mv = {$direction}*(vod_neighbour_mv - offset_mv)
let ocm_corner_mv = {$ocm_corner_mv}
let step_25c_mv = {$step_25c_mv}
let ocm_25c_mv = {$ocm_25c_mv}

* LINEARITY
* A working chain moves Vod by 3.16 mV a code and holds its output common
* mode within 100 mV of VDD/2. A sample that fails either test at either
* temperature is clamped or railed, and counts as a miss whatever its offset,
* as does a sample in which any analysis found no operating point.
let step_ok = (step_25c_mv >= 1.58) & (step_25c_mv <= 6.32) & (step_mv >= 1.58) & (step_mv <= 6.32)
let ocm_ok = (abs(ocm_25c_mv) <= 100) & (abs(ocm_corner_mv) <= 100)
let no_failed_op = {$failed_ops} = 0
let linear = step_ok & ocm_ok & no_failed_op
let within = linear & (abs(offset_mv) <= 20)
let found = {$code}
let at_rail = (found = 0) | (found = 255)

echo "code = {$code}"
echo "iref_pin_25c_mv = {$iref_pin_25c_mv}"
echo "iref_pin_mv = {$iref_pin_mv}"
echo "step_25c_mv = {$step_25c_mv}"
echo "step_mv = {$&step_mv}"
echo "ocm_25c_mv = {$ocm_25c_mv}"
echo "ocm_mv = {$ocm_corner_mv}"
echo "failed_ops = {$failed_ops}"
echo "linear = {$&linear}"
echo "offset_mv = {$offset_mv}"
echo "within = {$&within}"
echo "at_rail = {$&at_rail}"
echo "offset_src1k6_mv = {$offset_src1k6_mv}"
echo "offset_src2k4_mv = {$offset_src2k4_mv}"
.endc
