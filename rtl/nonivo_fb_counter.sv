// ==============================================================================
// nonivo_fb_counter.sv  feedback cycle counter for band search and lock
// ==============================================================================

module nonivo_fb_counter (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       run,
  output logic       busy,
  output logic [8:0] count
);

  logic run_sync;
  logic run_last;

  nonivo_sync run_synchroniser (.clk(fb), .rst_n(rst_n), .d(run), .q(run_sync));

  // The count stops at the edge that lowers busy, so the reference side can
  // read it once the synchronised busy has fallen.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      run_last <= 1'b0;
      count    <= '0;
    end else begin
      run_last <= run_sync;
      if (run_sync && !run_last)
        count <= 9'd1;
      else if (run_sync && count != 9'h1ff)
        count <= count + 9'd1;
    end
  end

  assign busy = run_sync;

endmodule
