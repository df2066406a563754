* DAC CODE
* the bits of the code on node dcode, as the control logic would drive them
vcode dcode 0 128
bd0 d0 0 v = (floor((v(dcode) + 0.5)/1) - 2*floor((v(dcode) + 0.5)/2)) > 0.5 ? {vdd} : 0
bd1 d1 0 v = (floor((v(dcode) + 0.5)/2) - 2*floor((v(dcode) + 0.5)/4)) > 0.5 ? {vdd} : 0
bd2 d2 0 v = (floor((v(dcode) + 0.5)/4) - 2*floor((v(dcode) + 0.5)/8)) > 0.5 ? {vdd} : 0
bd3 d3 0 v = (floor((v(dcode) + 0.5)/8) - 2*floor((v(dcode) + 0.5)/16)) > 0.5 ? {vdd} : 0
bd4 d4 0 v = (floor((v(dcode) + 0.5)/16) - 2*floor((v(dcode) + 0.5)/32)) > 0.5 ? {vdd} : 0
bd5 d5 0 v = (floor((v(dcode) + 0.5)/32) - 2*floor((v(dcode) + 0.5)/64)) > 0.5 ? {vdd} : 0
bd6 d6 0 v = (floor((v(dcode) + 0.5)/64) - 2*floor((v(dcode) + 0.5)/128)) > 0.5 ? {vdd} : 0
bd7 d7 0 v = (floor((v(dcode) + 0.5)/128) - 2*floor((v(dcode) + 0.5)/256)) > 0.5 ? {vdd} : 0
