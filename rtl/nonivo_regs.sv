// ==============================================================================
// nonivo_regs.sv  register bank on the reference clock
// ==============================================================================

module nonivo_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bus_we,
  input  logic [1:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  // status from the sequencer
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        cal_failed,
  input  logic        trim_failed,
  input  logic        lor_event,
  input  logic [5:0]  band,
  input  logic [7:0]  dcode,
  input  logic [3:0]  pcode,

  // settings to the sequencer
  output logic [1:0]  mode,
  output logic [1:0]  ratio_sel,
  output logic        change,
  output logic        band_override,
  output logic [5:0]  band_value,
  output logic        delay_override,
  output logic [7:0]  delay_value
);

  localparam logic [1:0] ADDR_MODE   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_DELAY  = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  localparam logic [1:0] MODE_INJECTED = 2'd2;
  localparam logic [1:0] RATIO_15      = 2'd2;

  logic lor_sticky;
  logic bad_write;
  logic mode_ok;

  // mode 3 and ratio code 3 do not exist
  assign mode_ok = (bus_wdata[1:0] != 2'd3) && (bus_wdata[3:2] != 2'd3);

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= MODE_INJECTED;
      ratio_sel      <= RATIO_15;
      change         <= 1'b0;
      band_override  <= 1'b0;
      band_value     <= '0;
      delay_override <= 1'b0;
      delay_value    <= 8'd128;
      lor_sticky     <= 1'b0;
      bad_write      <= 1'b0;
    end else begin
      change <= 1'b0;
      if (lor_event)
        lor_sticky <= 1'b1;

      if (bus_we) begin
        case (bus_addr)
          ADDR_MODE: begin
            if (!mode_ok) begin
              bad_write <= 1'b1;
            end else begin
              bad_write <= 1'b0;
              mode      <= bus_wdata[1:0];
              ratio_sel <= bus_wdata[3:2];
              change    <= bus_wdata[4] || (bus_wdata[1:0] != mode) || (bus_wdata[3:2] != ratio_sel);
            end
          end

          ADDR_BAND: begin
            band_override <= bus_wdata[6];
            band_value    <= bus_wdata[5:0];
          end

          ADDR_DELAY: begin
            delay_override <= bus_wdata[8];
            delay_value    <= bus_wdata[7:0];
          end

          // write one to clear the sticky flags
          ADDR_STATUS: begin
            if (bus_wdata[7] && !lor_event)
              lor_sticky <= 1'b0;
            if (bus_wdata[8])
              bad_write <= 1'b0;
          end

          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= '0;
    end else begin
      case (bus_addr)
        ADDR_MODE:   bus_rdata <= {12'd0, ratio_sel, mode};
        ADDR_BAND:   bus_rdata <= {9'd0, band_override, band};
        ADDR_DELAY:  bus_rdata <= {7'd0, delay_override, dcode};
        ADDR_STATUS: bus_rdata <= {3'd0, pcode, bad_write, lor_sticky, trim_failed, cal_failed, locked, state};
        default:     bus_rdata <= '0;
      endcase
    end
  end

endmodule
