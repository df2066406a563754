VARBIC distortion at 0.4 Vppd, 2 MHz, 30 dB
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/idle_chain.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
iin inn inp dc 0 ac 1 sin(0 1u 2meg)

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option itl2=15

* INPUT FOR 0.4 VPPD
ac lin 1 2meg 2meg
let amp = 0.2/abs(v(outp)-v(outn))
echo "input_ua = $&amp"
alter @iin[sin] = [ 0 $&amp 2meg ]

* RECORD
* four periods to settle, then two whole periods for figures.py
save outp outn
tran 0.5n 3u 2u
linearize
let vod = v(outp)-v(outn)
wrdata wave.txt vod
echo "tone_hz = 2e6"
.endc
.end
