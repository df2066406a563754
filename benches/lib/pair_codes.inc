* DAC CODES
* each channel's offset code on node dcode_i or dcode_q, as the control logic would drive it
.include benches/lib/bits.inc
vcode_i dcode_i 0 128
xcode_i dcode_i di7 di6 di5 di4 di3 di2 di1 di0 code_bits
vcode_q dcode_q 0 128
xcode_q dcode_q dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 code_bits

* TRIM CODES
* the gain and phase codes of the entry in use on nodes gtcode and ptcode; the
* unused upper bits of each word end on their own nodes
vgtcode gtcode 0 32
xgtcode gtcode gt_unused7 gt_unused6 g5 g4 g3 g2 g1 g0 code_bits
vptcode ptcode 0 16
xptcode ptcode pt_unused7 pt_unused6 pt_unused5 p4 p3 p2 p1 p0 code_bits
