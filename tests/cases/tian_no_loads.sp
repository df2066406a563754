Tian probe sweeps with no list of loads
* expect: ngspice_errors=1..1000 exit=1
* The two-pole loop without loads and loadcaps: the sweeps must stop with an
* error rather than run at whatever load the deck holds
vgcode gcode 0 0
g1 n1 0 y 0 1m
r1 n1 0 100k
c1 n1 0 10p
g2 0 x n1 0 1m
r2 x 0 10k
c2 x 0 1p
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
set yp = y
.endc

.include benches/lib/tian.inc

.control
shell python3 benches/figures.py loop .
.endc
.end
