.subckt gtrim vdd vss pinp pinn x1p x1n t0 t1 t2 t3 t4 t5 en

* CONTROL INVERTERS
xi0_n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0_p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1_n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1_p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2_n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2_p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3_n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3_p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi5_n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5_p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgbase_n gate_base enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbase_p gate_base enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BIT 5 AND ENABLE
xs5_na sel5b en sel5m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5_nb sel5m t5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5_pa sel5b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5_pb sel5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SWITCH GATES
* NORs of inverted inputs: en low holds every gate at vss
xgate0_na gate0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate0_nb gate0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate0_pa gate0_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate0_pb gate0 t0b gate0_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate1_na gate1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate1_nb gate1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate1_pa gate1_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate1_pb gate1 t1b gate1_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate2_na gate2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate2_nb gate2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate2_pa gate2_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate2_pb gate2 t2b gate2_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate3_na gate3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate3_nb gate3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate3_pa gate3_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate3_pb gate3 t3b gate3_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate4_na gate4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate4_nb gate4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate4_pa gate4_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate4_pb gate4 t4b gate4_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate5_na gate5 t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate5_nb gate5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate5_pa gate5_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgate5_pb gate5 t5b gate5_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* bit 5 and en together
xgext0_na gate_ext0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext0_nb gate_ext0 sel5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext0_pa gate_ext0_m sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext0_pb gate_ext0 t0b gate_ext0_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext1_na gate_ext1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext1_nb gate_ext1 sel5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext1_pa gate_ext1_m sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext1_pb gate_ext1 t1b gate_ext1_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext2_na gate_ext2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext2_nb gate_ext2 sel5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext2_pa gate_ext2_m sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext2_pb gate_ext2 t2b gate_ext2_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext3_na gate_ext3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext3_nb gate_ext3 sel5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext3_pa gate_ext3_m sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext3_pb gate_ext3 t3b gate_ext3_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext4_na gate_ext4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext4_nb gate_ext4 sel5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgext4_pa gate_ext4_m sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xgext4_pb gate_ext4 t4b gate_ext4_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* LEAD P
* Every branch is a count of one unit, a switch in series with a resistor of
* about ten times its Ron, so R_T is the unit over the count of units on, and
* its code dependence holds at every corner. The count is 32 + j below code 32
* and 65 + 3 j from there (j the low five bits). Against one line from 32 to
* 158 units with the same switches, this brings the largest pair step from
* 0.068 to 0.038 dB at ss, 125 C.
* Switches sit at the pin end to keep their channels off X1. A branch that is
* off still puts about 2 fF per unit on X1 through its resistor.
xsp_base pinp gate_base p_base vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=32 mult=32 $ shared diffusion on the branch node
xrp_base p_base x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=32 mult=32 $ 3.7 kOhm with its switch at tt; 146 Ohm at code 0 at ss, 125 C, X1 at 0.45 V
xsp_b0 pinp gate0 p_b0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58
xrp_b0 p_b0 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8
xsp_b1 pinp gate1 p_b1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=2 mult=2
xrp_b1 p_b1 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
xsp_b2 pinp gate2 p_b2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=4 mult=4
xrp_b2 p_b2 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
xsp_b3 pinp gate3 p_b3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=8 mult=8
xrp_b3 p_b3 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
xsp_b4 pinp gate4 p_b4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=16 mult=16
xrp_b4 p_b4 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
xsp_b5 pinp gate5 p_b5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=33 mult=33
xrp_b5 p_b5 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=33 mult=33 $ 65 units at code 32, a step on from 63
xsp_ext0 pinp gate_ext0 p_ext0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=2 mult=2
xrp_ext0 p_ext0 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2 $ with b0, three times the weight from code 32 on
xsp_ext1 pinp gate_ext1 p_ext1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=4 mult=4
xrp_ext1 p_ext1 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
xsp_ext2 pinp gate_ext2 p_ext2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=8 mult=8
xrp_ext2 p_ext2 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
xsp_ext3 pinp gate_ext3 p_ext3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=16 mult=16
xrp_ext3 p_ext3 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
xsp_ext4 pinp gate_ext4 p_ext4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=32 mult=32
xrp_ext4 p_ext4 x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=32 mult=32

* LEAD N
xsn_base pinn gate_base n_base vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=32 mult=32
xrn_base n_base x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=32 mult=32
xsn_b0 pinn gate0 n_b0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58
xrn_b0 n_b0 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8
xsn_b1 pinn gate1 n_b1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=2 mult=2
xrn_b1 n_b1 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
xsn_b2 pinn gate2 n_b2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=4 mult=4
xrn_b2 n_b2 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
xsn_b3 pinn gate3 n_b3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=8 mult=8
xrn_b3 n_b3 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
xsn_b4 pinn gate4 n_b4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=16 mult=16
xrn_b4 n_b4 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
xsn_b5 pinn gate5 n_b5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=33 mult=33
xrn_b5 n_b5 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=33 mult=33
xsn_ext0 pinn gate_ext0 n_ext0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=2 mult=2
xrn_ext0 n_ext0 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=2 mult=2
xsn_ext1 pinn gate_ext1 n_ext1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=4 mult=4
xrn_ext1 n_ext1 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=4 mult=4
xsn_ext2 pinn gate_ext2 n_ext2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=8 mult=8
xrn_ext2 n_ext2 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=8 mult=8
xsn_ext3 pinn gate_ext3 n_ext3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=16 mult=16
xrn_ext3 n_ext3 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=16 mult=16
xsn_ext4 pinn gate_ext4 n_ext4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.44 pd=7.16 ps=3.58 m=32 mult=32
xrn_ext4 n_ext4 x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.8 m=32 mult=32

.ends gtrim
