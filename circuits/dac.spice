* STEERED BIT
* A group of 2^k units keeps the unit geometry with m and a matching mult. ngspice picks the
* model bin from the total width, so one wide or multi-finger device would land in another bin,
* and mult scales the group's single mismatch draw as 2^k independent units would.
.subckt dac_bit vdd vss d ip in gate units=1
xtop mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units} $ unit is two 0.42/12 in series
xbottom source gate mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units} $ 10 um2, W/L 1/57: strong inversion at 50 nA

* While the line falls through threshold, the kit's quasi-static charge model takes 40 to 60 %
* of each long channel's charge from mid and source, which hold well under 1 fF of junction.
* Alone they fall to -3 V after en. A PMOS capacitor from each node to vdd inverts as the node
* falls and holds it inside the rails. It carries no DC current.
xcap_mid vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units} $ 3.4 fF per unit keeps mid above 0.45 V
xcap_source vdd source vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units} mult={units} $ source above 0.19 V, at half the size 0.02 V

* The switch gates swing rail to rail, so the conducting switch is a saturated cascode with its
* source one PMOS Vgs above ground. The unit keeps at least 0.5 V at 1.62 V.
xswitch_p ip dbar source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units} $ same density for every bit
xswitch_n in dtrue source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}

* DRIVERS
xinv_n dbar d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage hot
xinv_p dbar d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf_n dtrue dbar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf_p dtrue dbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends dac_bit

.subckt dac vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ip in iret en ib

* ENABLE
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenbuf_n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbuf_p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PARKING
xpark line enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate line to vdd, every unit off
xib_off ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shunts a live bias line
xsense_park sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ arms the kick for the next start

* REFERENCE
* The diode runs at 20 uA because its gm sets how fast the gate line settles.
xib_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ pin at 0.70 to 0.78 V, small gate area for a fast start
xref_sink line ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ 20 uA, saturated at a 0.37 V line
xref_top refm line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=400 mult=400 $ 400 units
xref_bottom refs line refm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=400 mult=400
xref_switch line vss refs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=400 mult=400 $ copies the units' drain voltage
xref_cap_mid vdd refm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=400 mult=400 $ same capacitors as the units
xref_cap_source vdd refs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=400 mult=400

* ARRAY
xbit0 vdd vss d0 ip in line dac_bit units=1
xbit1 vdd vss d1 ip in line dac_bit units=2
xbit2 vdd vss d2 ip in line dac_bit units=4
xbit3 vdd vss d3 ip in line dac_bit units=8
xbit4 vdd vss d4 ip in line dac_bit units=16
xbit5 vdd vss d5 ip in line dac_bit units=32
xbit6 vdd vss d6 ip in line dac_bit units=64
xbit7 vdd vss d7 ip in line dac_bit units=128

* RETURN REPLICA
* One 0.42/12 half-unit per 100 nA puts four times the unit current on each um2 of gate,
* so the replica adds a quarter of the array's gate area to the line. A shorter L would cut
* that further but lets iret drift by up to 6% over corners.
xret rets line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=125 mult=125 $ always on, 12.4 to 13.0 uA
xret_switch iret vss rets vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=125 mult=125
xret_cap vdd rets vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=125 mult=125 $ twice the unit's for four times the density, rets above 0.22 V

* START-UP KICK
* After en rises the line starts at vdd. While the sense devices carry less than the 1.25 uA
* load, sense stays low and the kick sinks about 100 uA from the line. They reach the load
* current 55 to 210 mV above the final line, so the kick always stops before the line gets
* there and the reference diode settles the rest. The sense devices are short so that their
* own channel charge does not hold sense down while the line moves fast.
xkick_sense sense line vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xkick_load0 load1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four diode units in series, a quarter of 5 uA
xkick_load1 load2 ib load1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_load2 load3 ib load2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_load3 sense ib load3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_inv_n kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low threshold, stops the kick as sense starts to rise
xkick_inv_p kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick line kick kick_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_source kick_tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6 $ 85 to 120 uA, off with ib
.ends dac
