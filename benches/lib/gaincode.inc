* GAIN CODE
* the selects that the control logic decodes from g, for the code on node gcode
bs12 sel1_x2 0 v = (v(gcode) > 0.5 && v(gcode) < 1.5) ? {vdd} : 0
bs14 sel1_x4 0 v = (v(gcode) > 1.5) ? {vdd} : 0
bs22 sel2_x2 0 v = (v(gcode) > 2.5 && v(gcode) < 3.5) ? {vdd} : 0
bs24 sel2_x4 0 v = (v(gcode) > 3.5 && v(gcode) < 4.5) ? {vdd} : 0
bs28 sel2_x8 0 v = (v(gcode) > 4.5) ? {vdd} : 0
