// ==============================================================================
// nonivo_ctrl.sv  sequencer, registers and loss-of-reference detection
// ==============================================================================

module nonivo_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        fbq,
  input  logic        win,
  input  logic        late,
  input  logic        mux_ack,
  input  logic        bus_we,
  input  logic [1:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        bias_en,
  output logic        ring_en,
  output logic        pump_en,
  output logic        pump_pre,
  output logic        inj_en,
  output logic        inj_narrow,
  output logic        refdiv_rst,
  output logic        mux_sel,
  output logic        mux_rst,
  output logic [5:0]  band,
  output logic [3:0]  pcode,
  output logic [7:0]  dcode,
  output logic [2:0]  ratio
);

  logic       rst_ref_n, rst_fb_n, rst_fbq_n;
  logic       ack_sync, late_sync, win_sync, lost_sync, good_sync, beat_sync, busy_sync;
  logic       busy, lost, period_good, beat, hold;
  logic [8:0] fb_count;
  logic       ref_toggle;
  logic [1:0] ref_gray;

  logic [1:0] mode, ratio_sel, ratio_active;
  logic       change, band_override, delay_override;
  logic [5:0] band_value;
  logic [7:0] delay_value;
  logic [3:0] state_code;
  logic       locked, cal_failed, trim_failed, lor_event, lor_arm;
  logic       seq_pump_en, seq_pump_pre, seq_inj_en, seq_inj_narrow;
  logic [3:0] table_code;

  logic       window_start, window_done, window_inside, window_ready, window_run;
  logic [8:0] window_count;

  // ---------------------------------------------------------------------------
  // Resets and synchronisers
  // ---------------------------------------------------------------------------

  nonivo_reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  nonivo_reset_sync reset_fb  (.clk(fb),      .rst_n(rst_n), .rst_sync_n(rst_fb_n));
  nonivo_reset_sync reset_fbq (.clk(fbq),     .rst_n(rst_n), .rst_sync_n(rst_fbq_n));

  nonivo_sync #(.WIDTH(7)) inputs_sync (
    .clk  (clk_ref),
    .rst_n(rst_ref_n),
    .d    ({mux_ack, late, win, lost, period_good, beat, busy}),
    .q    ({ack_sync, late_sync, win_sync, lost_sync, good_sync, beat_sync, busy_sync})
  );

  // ---------------------------------------------------------------------------
  // Reference edge count for the windows
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_toggle <= 1'b0;
      ref_gray   <= 2'b00;
    end else begin
      ref_toggle <= ~ref_toggle;
      ref_gray   <= {ref_gray[0], ~ref_gray[1]};
    end
  end

  nonivo_lor lor (
    .fbq        (fbq),
    .rst_n      (rst_fbq_n),
    .ref_toggle (ref_toggle),
    .ref_gray   (ref_gray),
    .arm        (lor_arm),
    .hold       (hold),
    .lost       (lost),
    .period_good(period_good),
    .beat       (beat)
  );

  // ---------------------------------------------------------------------------
  // Band counter
  // ---------------------------------------------------------------------------

  nonivo_fb_counter fb_counter (
    .fb   (fb),
    .rst_n(rst_fb_n),
    .run  (window_run),
    .busy (busy),
    .count(fb_count)
  );

  nonivo_window window (
    .clk     (clk_ref),
    .rst_n   (rst_ref_n),
    .start   (window_start),
    .busy    (busy_sync),
    .fb_count(fb_count),
    .win     (win_sync),
    .run     (window_run),
    .ready   (window_ready),
    .done    (window_done),
    .count   (window_count),
    .edges_inside(window_inside)
  );

  // ---------------------------------------------------------------------------
  // Registers and sequence
  // ---------------------------------------------------------------------------

  nonivo_regs regs (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .bus_we        (bus_we),
    .bus_addr      (bus_addr),
    .bus_wdata     (bus_wdata),
    .bus_rdata     (bus_rdata),
    .state         (state_code),
    .locked        (locked),
    .cal_failed    (cal_failed),
    .trim_failed   (trim_failed),
    .lor_event     (lor_event),
    .band          (band),
    .dcode         (dcode),
    .pcode         (pcode),
    .mode          (mode),
    .ratio_sel     (ratio_sel),
    .change        (change),
    .band_override (band_override),
    .band_value    (band_value),
    .delay_override(delay_override),
    .delay_value   (delay_value)
  );

  nonivo_seq seq (
    .clk           (clk_ref),
    .rst_n         (rst_ref_n),
    .mode          (mode),
    .ratio_sel     (ratio_sel),
    .change        (change),
    .band_override (band_override),
    .band_value    (band_value),
    .delay_override(delay_override),
    .delay_value   (delay_value),
    .ack           (ack_sync),
    .late          (late_sync),
    .lost          (lost_sync),
    .period_good   (good_sync),
    .beat          (beat_sync),
    .window_done   (window_done),
    .window_count  (window_count),
    .window_inside (window_inside),
    .window_ready  (window_ready),
    .window_start  (window_start),
    .bias_en       (bias_en),
    .ring_en       (ring_en),
    .pump_en       (seq_pump_en),
    .pump_pre      (seq_pump_pre),
    .inj_en        (seq_inj_en),
    .inj_narrow    (seq_inj_narrow),
    .refdiv_rst    (refdiv_rst),
    .mux_sel       (mux_sel),
    .mux_rst       (mux_rst),
    .band          (band),
    .dcode         (dcode),
    .ratio_active  (ratio_active),
    .state_code    (state_code),
    .locked        (locked),
    .cal_failed    (cal_failed),
    .trim_failed   (trim_failed),
    .lor_event     (lor_event),
    .lor_arm       (lor_arm)
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // A lost reference gates injection, drops the narrow window and holds the
  // pump straight from the fbq flops, because the reference-side logic may
  // have no clock at all.
  assign inj_en     = seq_inj_en & ~hold;
  assign inj_narrow = seq_inj_narrow & ~hold;
  assign pump_en    = seq_pump_en & ~hold;
  assign pump_pre   = seq_pump_pre | lost;

  nonivo_pump_code pump_table (.band_code(band), .ratio_code(ratio_active), .code(table_code));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      pcode <= '0;
      ratio <= 3'b111;
    end else begin
      pcode <= table_code;
      case (ratio_active)
        2'd0:    ratio <= 3'b011;
        2'd1:    ratio <= 3'b101;
        default: ratio <= 3'b111;
      endcase
    end
  end

endmodule
