.subckt pga2 vdd vss xp xn fbp fbn outp outn ocm vcmfb sel2_x2 sel2_x4 sel2_x8 en ib

* CONTROL INVERTERS
* PMOS switches conduct with a low gate, so the decode below gives active-low gates
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* group A on for x2, x4 and x8
xna_2 gate_a sel2_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna_4 gate_a sel2_x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna_8 gate_a sel2_x8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa_2 pa1 sel2_x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xpa_4 pa2 sel2_x4 pa1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xpa_8 gate_a sel2_x8 pa2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
* group B on for x4 and x8
xnb_4 gate_b sel2_x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb_8 gate_b sel2_x8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb_4 pb1 sel2_x4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xpb_8 gate_b sel2_x8 pb1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
* group C on for x8
xnc_8 gate_c sel2_x8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc_8 gate_c sel2_x8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIAS REFERENCE
* plain diode at the pin, so the tree below starts without help
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xoffn ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* source lines: a wide-swing reference, 0.15 V on the bottom unit as in the
* sources; the references run at 40 uA, four units each, to average their mismatch
xpbm vpb ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=4 mult=4
xpbk vpb vpx pbr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xpbd pbr vpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4 mult=4
xoffp vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpxm vpx ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xpxd vpx vpx vpxs vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpxr vdd vpxs vss sky130_fd_pr__res_high_po w=1.41 l=64
xoffx vpx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xplm vpl ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=4 mult=4
xpld vpl vpl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
xoffl vpl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS cascode gate: a diode at the cascodes' density under 40 kOhm leaves the loads 0.4 V
xpcm vpc ib vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xpcd vpc vpc vpcs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcr vdd vpcs vss sky130_fd_pr__res_high_po w=0.69 l=84
xoffpc vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS cascode gate: a diode at the cascodes' density over 22 kOhm leaves the sinks 0.22 V
xcbp vcas vpl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xcbd vcas vcas vcs vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcbr vcs vss vss sky130_fd_pr__res_high_po w=1.41 l=95
xoffc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sink gate line through a wide-swing reference
xbnp pbn vpl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
xbnk vbn vpc pbn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xbnc vbn vcas bnr vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=4 mult=4
xbnr bnr vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=4 mult=4
xoffb vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M1 GATE REPLICA
* one M1 unit under 35 kOhm: X2 and S2 sit 0.35 V below vdd
xrr vdd vrs vss sky130_fd_pr__res_high_po w=1.41 l=151
xrm1 vrep vrep vrs vrs sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn vrep vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78
xcg vrep vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xoffr vrep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT SOURCES
* 300 uA: 150 uA for M1 and 150 uA returned to the first stage
xsxp axp vpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=30 mult=30
xsxn axn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=30 mult=30
xkxp xp vpx axp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30 mult=30
xkxn xn vpx axn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30 mult=30

* COMMON-GATE INPUT
* minimum length in its own n-well for gate drive at ss, -40 C; units of the
* replica so both sit in one model bin
xm1p d1p vrep xp xp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15 mult=15
xm1n d1n vrep xn xn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=15 mult=15
xs1p c1p vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=15 mult=15
xs1n c1n vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=15 mult=15
xk1p d1p vcas c1p vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=15 mult=15
xk1n d1n vcas c1n vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=15 mult=15

* GAIN STAGE
xm3p d3p d1p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=3.5 pd=23 ps=26
xm3n d3n d1n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=3.5 pd=23 ps=26
xl3p l3p vpl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
xl3n l3n vpl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
xq3p d3p vpc l3p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xq3n d3n vpc l3n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
* Miller split of D1 and D3, Rz against the right-half-plane zero
xccp d1p ccp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xccn d1n ccn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrzp ccp d3p vss sky130_fd_pr__res_high_po w=1.41 l=2
xrzn ccn d3n vss sky130_fd_pr__res_high_po w=1.41 l=2

* FOLLOWER
* wide, so D3 keeps 0.25 V at ss, -40 C and the output peak
xm2p outp d3p s2p s2p sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=45 pd=310 ps=320
xm2n outn d3n s2n s2n sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=45 pd=310 ps=320
* cascoded: R_F / r_o of this source would add to every gain and spoil the x1 step
xss2p as2p vpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=30 mult=30
xss2n as2n vpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=30 mult=30
xks2p s2p vpx as2p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30 mult=30
xks2n s2n vpx as2n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30 mult=30

* OUTPUT SINKS AND LOAD
* 190 uA fixed and 120 uA steered by the common-mode loop, which has to absorb
* the mismatch of the PMOS sources against the NMOS sinks of both stages; the
* split centres the steered part where the loop balances
xofp cop vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=19 mult=19
xofn con vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=4 ad=5.104 as=5.104 pd=35.78 ps=35.78 m=19 mult=19
xocp cop vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12 mult=12
xocn con vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12 mult=12
xokp outp vcas cop vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=30 mult=30
xokn outn vcas con vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=30 mult=30
* the common-mode loop's current lands on four steered units under a cascode at
* the output cascodes' density, so they see the steered sinks' Vds and the
* ratio of 3 holds at every corner
xcd cdm vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xcdk vcmfb vcas cdm vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=4 mult=4
xrlp outp ocm vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xrln ocm outn vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* FEEDBACK RESISTORS
* R_F is one unit with an always-on switch; every R_E branch is two units
* with a switch of twice the resistance, so Ron cancels in 1 + 2 R_F / R_E
xswfp s2p vss rfp vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=8.7 pd=56 ps=62
xswfn s2n vss rfn vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=8.7 pd=56 ps=62
xrfp rfp fbp vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrfn rfn fbn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* group A: 1 branch
xe1p s2p e1p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe1s e1p gate_a e1n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe1n e1n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* group B: 2 branches
xe2p s2p e2p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe2s e2p gate_b e2n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe2n e2n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe3p s2p e3p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe3s e3p gate_b e3n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe3n e3n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* group C: 4 branches
xe4p s2p e4p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe4s e4p gate_c e4n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe4n e4n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe5p s2p e5p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe5s e5p gate_c e5n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe5n e5n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe6p s2p e6p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe6s e6p gate_c e6n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe6n e6n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe7p s2p e7p vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xe7s e7p gate_c e7n vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35
xe7n e7n s2n vss sky130_fd_pr__res_high_po w=1.41 l=7.5

.ends pga2
