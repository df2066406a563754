Tian probe sweeps over two external loads on a two-pole loop
* expect: pm_loop_0ff_g0_cm=85.6..86.2 pm_loop_1000ff_g0_cm=81.1..81.7 pm_deg=81.1..81.7
* As the two-pole case, with the load capacitor cl beside the second pole's
* 1 pF: at no load the margin is 85.9 degrees, at 1 pF the pole falls from 175
* to 87.5 MHz and the margin to 81.4 degrees
vgcode gcode 0 0
g1 n1 0 y 0 1m
r1 n1 0 100k
c1 n1 0 10p
g2 0 x n1 0 1m
r2 x 0 10k
c2 x 0 1p
cl x 0 0.5p
ry y 0 1k
vprp x y dc 0 ac 1
iprp 0 y dc 0 ac 0
vprn idle 0 dc 0 ac 0
iprn 0 idle dc 0 ac 0
ridle idle 0 1k

.control
set num_threads=1
set settings = ( 0 )
set halves = ( 1 )
set loads = ( 0 1000 )
set loadcaps = ( cl )
set yp = y
.endc

.include benches/lib/tian.inc

.control
shell python3 benches/figures.py loop .
.endc
.end
