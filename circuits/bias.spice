.subckt bias vdd vss iref en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ ib_pga1_q ib_pga2_q ib_cmfb_q ib_dac_q ib_quant_q

* ENABLE
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage when parked
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenbuf_n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbuf_p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PARKING
* With en low the bench still pushes its 10 uA into iref, so the switch shunts it to vss
* and the pin stays within a few tens of mV of ground.
xiref_off iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA at under 40 mV
xpgate_off pgate enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, leakage only
xpcas_off pcas enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT
* Self-biased cascode: the 10 uA drop across rn (about 0.27 V) leaves the input device
* 0.2 to 0.27 V of Vds, and the pin sits 0.79 to 0.96 V above vss.
xrn iref ngate vss sky130_fd_pr__res_high_po w=0.35 l=26 $ about 27 kOhm
xin_cas ngate iref nmid vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4 $ wide, short: low Vgs for headroom
xin nmid ngate vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4 $ four 2.5 uA units, weak inversion

* PMOS REFERENCE
* Units are repeated with m and a matching mult so every ratio uses one geometry and one model bin.
xref_cas pgate iref refmid vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
xref refmid ngate vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2 $ half of iref, 5 uA
xpref pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ W/L 4 keeps Vsg low for pgate at ss cold
xpref_cas pgate pcas pref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* CASCODE GATE
* The 2.5 uA drop across rp sets the source-drain voltage of every PMOS mirror device (0.20 to 0.26 V),
* so the lines stay in saturation up to 1.1 V at a 1.62 V supply.
xrp vdd pres vss sky130_fd_pr__res_high_po w=0.35 l=86 $ about 90 kOhm
xpcas pcas pcas pres vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one cascode unit, same density
xpcas_sink pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2.5 uA, no cascode room at 0.18 V

* OUTPUT LINES
xout1 out1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four units, 10 uA
xout1_cas ib_pga1 pcas out1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout2 out2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout2_cas ib_pga2 pcas out2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout3 out3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout3_cas ib_cmfb pcas out3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout4 out4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout4_cas ib_dac pcas out4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout5 out5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout5_cas ib_quant pcas out5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* Q CHANNEL LINES
* Left open in the single channel, where each line carries no current.
xout6 out6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout6_cas ib_pga1_q pcas out6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout7 out7 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout7_cas ib_pga2_q pcas out7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout8 out8 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout8_cas ib_cmfb_q pcas out8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout9 out9 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout9_cas ib_dac_q pcas out9 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout10 out10 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xout10_cas ib_quant_q pcas out10 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
.ends bias
