VARBIC trimmed offset at 30 dB
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

.control
set num_threads=1
op
let pretrim_mv = 1000*(v(outp)-v(outn))
echo "pretrim_mv = $&pretrim_mv"
.endc

.include benches/lib/search.inc

.control
* CODE HELD, AT THE CORNER'S TEMPERATURE
* the iref pin's voltage at both temperatures shows that each took
let iref_pin_25c_mv = 1000*v(iref)
echo "iref_pin_25c_mv = $&iref_pin_25c_mv"
* the mixer's 2 kOhm, then 1.6 and 2.4 kOhm with the same code
dc rsrc 1.6k 2.4k 0.4k
let vod_mv = 1000*(v(outp)-v(outn))
let offset_mv = vod_mv[1]
let offset_src1k6_mv = vod_mv[0]
let offset_src2k4_mv = vod_mv[2]
let iref_pin_mv = 1000*v(iref)[1]
echo "iref_pin_mv = $&iref_pin_mv"
let within = abs(offset_mv) <= 20
let at_rail = ($code = 0) | ($code = 255)
echo "code = $code"
echo "offset_mv = $&offset_mv"
echo "within = $&within"
echo "at_rail = $&at_rail"
echo "offset_src1k6_mv = $&offset_src1k6_mv"
echo "offset_src2k4_mv = $&offset_src2k4_mv"
.endc
.end
