.subckt pga1 vdd vss inp inn fbp fbn xp xn sel1_x2 sel1_x4 en ib idac

* CONTROL INVERTERS
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xior_na sel_anyb sel1_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xior_nb sel_anyb sel1_x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xior_pa sel_or_m sel1_x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xior_pb sel_anyb sel1_x4 sel_or_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xga_n gate_a sel_anyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xga_p gate_a sel_anyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4a_n sel4b sel1_x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4a_p sel4b sel1_x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4b_n gate_bc sel4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4b_p gate_bc sel4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIAS REFERENCE
* plain diode at the pin, so the tree below starts without help
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xoffn ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbm vpb ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=4 mult=4
xpbd vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
xoffp vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS cascode gate: a diode at the cascodes' density under 40 kOhm leaves the loads 0.4 V
xpcm vpc ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xpcd vpc vpc vpcs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcr vdd vpcs vss sky130_fd_pr__res_high_po w=0.69 l=84
xoffpc vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS cascode gate: a diode at the cascodes' density over 22 kOhm leaves the sinks 0.22 V
xcbp vcas vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2
xcbd vcas vcas vcs vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcbr vcs vss vss sky130_fd_pr__res_high_po w=1.41 l=95
xoffc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sink gate line: a copy of the loads' unit into a wide-swing reference,
* so sinks and loads track through one PMOS line at matched Vds. Both lines
* run at 40 uA to charge the big sink and load gates within 1 us of en.
xbnp pbn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
xbnk vbn vpc pbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xbnc vbn vcas bnr vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=4 mult=4
xbnr bnr vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=4 mult=4
xoffb vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M1 GATE REPLICA
* one M1 unit at about its density over a resistor: X1 and S2 sit near 0.35 V
xrpp vrep vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 mult=3
xrm1 vrep vrep vrs vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.6 ps=5.6
xrr vrs vss vss sky130_fd_pr__res_high_po w=0.69 l=56
xcg vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DAC COMMON-MODE RETURN
xdr rdr idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdrc idac vcas rdr vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18
xdoff idac enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrp csp idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrn csn idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SINKS
* 280 uA, long and wide: their mismatch follows gm/I over temperature and the
* trim does not; the cascode keeps their 55 pF off X1
xsxp csp vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=28 mult=28
xsxn csn vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=28 mult=28
xcxp inp vcas csp vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=28 mult=28
xcxn inn vcas csn vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=28 mult=28

* COMMON-GATE INPUT
* gm1 >= 3 mS at ss, 125 C, 280 uA; units of the replica so both sit in one
* model bin
xm1p d1p vrep inp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=16 mult=16
xm1n d1n vrep inn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=16 mult=16
xl1p l1p vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=56 mult=56
xl1n l1n vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=56 mult=56
xk1p d1p vpc l1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28
xk1n d1n vpc l1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28 mult=28

* GAIN STAGE
* M3 at 100 uA; its Vgs sets D1
xm3p d3p d1p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=11 ps=21
xm3n d3n d1n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=11 ps=21
xl3p d3p vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=20 mult=20
xl3n d3n vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=20 mult=20
* Miller split of D1 and D3; Rz of about 2 kOhm, well above 1/gm3, moves the
* zero into the left half-plane, where it adds phase at the crossover
xccp d1p ccp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccn d1n ccn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrzp ccp d3p vss sky130_fd_pr__res_high_po w=1.41 l=8
xrzn ccn d3n vss sky130_fd_pr__res_high_po w=1.41 l=8

* FOLLOWER
xm2p xp d3p s2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22 ps=24
xm2n xn d3n s2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22 ps=24
xss2p cs2p vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=15 mult=15
xss2n cs2n vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=15 mult=15
xcs2p s2p vcas cs2p vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=15 mult=15
xcs2n s2n vcas cs2n vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=15 mult=15

* FEEDBACK RESISTORS
* R_F is one 2 kOhm unit with an always-on switch; every R_E branch is two units
* with a switch of twice the resistance, so Ron cancels in 1 + 2 R_F / R_E
xswfp s2p vdd rfp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xswfn s2n vdd rfn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrfp rfp fbp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn rfn fbn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* branch A: on for x2 and x4
xrap s2p rap vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xswa rap gate_a ran vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xran ran s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* branches B and C: on for x4
xrbp s2p rbp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xswb rbp gate_bc rbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn rbn s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrcp s2p rcp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xswc rcp gate_bc rcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcn rcn s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5

.ends pga1
