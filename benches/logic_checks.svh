// Included inside a logic testbench module, after its MESSAGE_LIMIT.

int    failures = 0;
string setting = "power-up";  // the case under test, for the messages

// CHECKS
task automatic check(input bit condition, input string what);
  if (!condition) begin
    failures++;
    if (failures <= MESSAGE_LIMIT) $display("FAIL at %0t, %s: %s", $time, setting, what);
  end
endtask

// {sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8}
function automatic logic [4:0] decode(input logic [2:0] gain);
  case (gain)
    3'd0:    return 5'b00_000;
    3'd1:    return 5'b10_000;
    3'd2:    return 5'b01_000;
    3'd3:    return 5'b01_100;
    3'd4:    return 5'b01_010;
    default: return 5'b01_001;
  endcase
endfunction

function automatic real magnitude(input real value);
  return value < 0.0 ? -value : value;
endfunction
