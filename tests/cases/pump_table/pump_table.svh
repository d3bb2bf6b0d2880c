// ==============================================================================
// pump_table.svh  flat pump table for the co-simulation tests
// ==============================================================================

function automatic logic [3:0] pump_code(input logic [5:0] band, input logic [1:0] ratio_sel);
  pump_code = 4'd3;
endfunction
