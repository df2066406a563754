Tian probe sweeps included twice, each with its own file prefix
* expect: pm_loop_a_0ff_g0_cm=85.6..86.2 pm_loop_b_1000ff_g0_cm=81.1..81.7 pm_deg=81.1..81.7
* The two-pole loop of the loads case, swept once at no load into loop_a_ and
* once at 1 pF into loop_b_, as a deck does for each of its trim codes: both
* sets of files stay, and the worst margin is the 1 pF one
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
set loads = ( 0 )
set loadcaps = ( cl )
set yp = y
set prefix = loop_a_
.endc
.include benches/lib/tian.inc

.control
set loads = ( 1000 )
set prefix = loop_b_
.endc
.include benches/lib/tian.inc

.control
shell python3 benches/figures.py loop .
.endc
.end
