* CODE BITS
* the eight bits of the code held as a voltage on node value, rail to rail
.subckt code_bits value b7 b6 b5 b4 b3 b2 b1 b0
bb0 b0 0 v = (floor((v(value) + 0.5)/1) - 2*floor((v(value) + 0.5)/2)) > 0.5 ? {vdd} : 0
bb1 b1 0 v = (floor((v(value) + 0.5)/2) - 2*floor((v(value) + 0.5)/4)) > 0.5 ? {vdd} : 0
bb2 b2 0 v = (floor((v(value) + 0.5)/4) - 2*floor((v(value) + 0.5)/8)) > 0.5 ? {vdd} : 0
bb3 b3 0 v = (floor((v(value) + 0.5)/8) - 2*floor((v(value) + 0.5)/16)) > 0.5 ? {vdd} : 0
bb4 b4 0 v = (floor((v(value) + 0.5)/16) - 2*floor((v(value) + 0.5)/32)) > 0.5 ? {vdd} : 0
bb5 b5 0 v = (floor((v(value) + 0.5)/32) - 2*floor((v(value) + 0.5)/64)) > 0.5 ? {vdd} : 0
bb6 b6 0 v = (floor((v(value) + 0.5)/64) - 2*floor((v(value) + 0.5)/128)) > 0.5 ? {vdd} : 0
bb7 b7 0 v = (floor((v(value) + 0.5)/128) - 2*floor((v(value) + 0.5)/256)) > 0.5 ? {vdd} : 0
.ends code_bits
