Tian probe sweeps and margin on a two-pole loop with a known phase margin
* expect: pm_deg=85.6..86.2
* 1 mS into 100 kOhm || 10 pF, then 1 mS into 10 kOhm || 1 kOhm || 1 pF and
* back, inverted: T(0) = 90.9 with poles at 159 kHz and 175 MHz, 85.9 degrees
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
set loads = ( 0 )
set loadcaps = ( )
set yp = y
.endc

.include benches/lib/tian.inc

.control
shell python3 benches/figures.py loop .
.endc
.end
