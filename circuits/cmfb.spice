.subckt cmfb vdd vss ocm vcmfb en ib

* ENABLE
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* REFERENCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xoffn ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VDD/2 from two equal units of about 100 kOhm; the enable switches sit at both
* ends and are wide, so their few hundred ohms move the ratio by under 0.5 %
xdtop dt enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdsw db en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd1 dt vref vss sky130_fd_pr__res_high_po w=0.35 l=105
xrd2 vref db vss sky130_fd_pr__res_high_po w=0.35 l=105

* SENSE PAIR
* NMOS in weak inversion, because no PMOS pair senses 0.81 V from 1.62 V at ss, -40 C
xtail tl ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=2 mult=2
* about 100 fF on the common source: above a few tens of MHz it doubles the
* pair's gain from ocm, a phase lead where the loop crosses over
xctl tl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xina da ocm tl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xinb db2 vref tl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
xlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xldb db2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* COMPENSATION
* 7.3 pF on the centre tap sets the loop's dominant pole inside the IP, so it
* holds its margin from no external load to 1 pF on each output. Differential
* signals leave the centre tap still, so the capacitor costs them nothing.
xcomp ocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mult=4

* OUTPUT
* a copy of the ocm side's current, into the diode beside the output sinks
xmir vcmfb da vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 mult=4
xoffo vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cmfb
