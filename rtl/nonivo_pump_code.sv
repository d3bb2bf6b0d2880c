// ==============================================================================
// nonivo_pump_code.sv  pump code from the generated band and ratio table
// ==============================================================================

module nonivo_pump_code (
  input  logic [5:0] band_code,
  input  logic [1:0] ratio_code,
  output logic [3:0] code
);

`include "pump_table.svh"

  assign code = pump_code(band_code, ratio_code);

endmodule
