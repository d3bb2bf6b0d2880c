// ==============================================================================
// nonivo_lor.sv  loss-of-reference windows on the divided clock
// ==============================================================================

module nonivo_lor (
  input  logic       fbq,
  input  logic       rst_n,
  input  logic       ref_toggle,
  input  logic [1:0] ref_gray,
  input  logic       arm,
  output logic       hold,
  output logic       lost,
  output logic       period_good,
  output logic       beat
);

  logic toggle_rise_meta, toggle_rise;
  logic toggle_fall_meta, toggle_fall;
  logic window_bad;
  logic armed;
  logic lost_rise, lost_fall;
  logic [1:0] gray_sync, gray_last;
  logic [1:0] count_now, count_last;

  // ---------------------------------------------------------------------------
  // Reference parity at each window boundary
  // ---------------------------------------------------------------------------

  // The second flop of each synchroniser is clocked on the opposite fbq edge.
  // That halves the latency, so a missing edge is seen within three reference
  // periods, and still leaves half an fb period to resolve.
  always_ff @(posedge fbq or negedge rst_n) begin
    if (!rst_n) begin
      toggle_rise_meta <= 1'b0;
      toggle_fall      <= 1'b0;
    end else begin
      toggle_rise_meta <= ref_toggle;
      toggle_fall      <= toggle_fall_meta;
    end
  end

  always_ff @(negedge fbq or negedge rst_n) begin
    if (!rst_n) begin
      toggle_fall_meta <= 1'b0;
      toggle_rise      <= 1'b1;
    end else begin
      toggle_fall_meta <= ref_toggle;
      toggle_rise      <= toggle_rise_meta;
    end
  end

  // One reference edge in the last window flips the parity. Only one of the
  // two flops changes at a time, so this term cannot glitch.
  assign window_bad = ~(toggle_rise ^ toggle_fall);

  // ---------------------------------------------------------------------------
  // Sticky flag
  // ---------------------------------------------------------------------------

  nonivo_sync arm_synchroniser (.clk(fbq), .rst_n(rst_n), .d(arm), .q(armed));

  // Each window's result shows for half an fb period, from one fbq edge to
  // the next, so it is caught on the edge that ends its display.
  always_ff @(posedge fbq or negedge rst_n) begin
    if (!rst_n)
      lost_rise <= 1'b0;
    else if (!armed)
      lost_rise <= 1'b0;
    else if (window_bad)
      lost_rise <= 1'b1;
  end

  always_ff @(negedge fbq or negedge rst_n) begin
    if (!rst_n)
      lost_fall <= 1'b0;
    else if (!armed)
      lost_fall <= 1'b0;
    else if (window_bad)
      lost_fall <= 1'b1;
  end

  assign lost = lost_rise | lost_fall;

  assign hold = lost | (armed & window_bad);

  // ---------------------------------------------------------------------------
  // Two reference edges in each fb period, for the return
  // ---------------------------------------------------------------------------

  nonivo_sync #(.WIDTH(2)) gray_synchroniser (.clk(fbq), .rst_n(rst_n), .d(ref_gray), .q(gray_sync));

  assign count_now  = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
  assign count_last = {gray_last[1], gray_last[1] ^ gray_last[0]};

  always_ff @(posedge fbq or negedge rst_n) begin
    if (!rst_n) begin
      gray_last   <= '0;
      period_good <= 1'b0;
      beat        <= 1'b0;
    end else begin
      gray_last   <= gray_sync;
      period_good <= (count_now - count_last) == 2'd2;
      beat        <= ~beat;
    end
  end

endmodule
