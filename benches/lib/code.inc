* DAC CODE
* the bits of the code on node dcode, as the control logic would drive them
.include benches/lib/bits.inc
vcode dcode 0 128
xcode dcode d7 d6 d5 d4 d3 d2 d1 d0 code_bits
