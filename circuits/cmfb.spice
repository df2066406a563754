.subckt cmfb vdd vss ocm vcmfb en ib

* ENABLE
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xoffn ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VDD/2 from two equal units; the enable switches sit at both ends so the ratio holds
xdtop dt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsw db en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd1 dt vref vss sky130_fd_pr__res_high_po w=0.69 l=105
xrd2 vref db vss sky130_fd_pr__res_high_po w=0.69 l=105

* SENSE PAIR
* NMOS in weak inversion, because no PMOS pair senses 0.81 V from 1.62 V at ss, -40 C
xtail tl ib vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=2 mult=2
xina da ocm tl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xinb db2 vref tl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb db2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
* the ocm side's current lands on a unit of the output sinks' controlled part:
* a low-impedance vcmfb keeps its pole far above the loop's crossover
xmir vcmfb da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffo vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cmfb
