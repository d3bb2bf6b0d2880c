// ==============================================================================
// nonivo_window.sv  count window of 64 ref2 cycles, reference side
// ==============================================================================

module nonivo_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       busy,
  input  logic [8:0] fb_count,
  input  logic       win,
  output logic       run,
  output logic       ready,
  output logic       done,
  output logic [8:0] count,
  output logic       edges_inside
);

  localparam int LENGTH = 128;     // reference cycles, 64 ref2 cycles
  localparam int DRAIN  = 32;      // reference cycles for a feedback clock to answer

  typedef enum logic [1:0] {IDLE, COUNT, DRAIN_WAIT} phase_t;

  phase_t     phase;
  logic [7:0] cycles;
  logic       started;

  assign ready = (phase == IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= IDLE;
      cycles  <= '0;
      started <= 1'b0;
      run     <= 1'b0;
      done    <= 1'b0;
      count   <= '0;
      edges_inside  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase   <= COUNT;
            cycles  <= '0;
            started <= 1'b0;
            run     <= 1'b1;
            edges_inside  <= 1'b1;
          end
        end

        COUNT: begin
          cycles <= cycles + 8'd1;
          if (busy)
            started <= 1'b1;
          if (!win)
            edges_inside <= 1'b0;
          if (cycles == 8'(LENGTH - 1)) begin
            run    <= 1'b0;
            cycles <= '0;
            phase  <= DRAIN_WAIT;
          end
        end

        DRAIN_WAIT: begin
          cycles <= cycles + 8'd1;
          // a feedback clock that never answered, or stopped, reads as zero
          if (!started || cycles == 8'(DRAIN - 1)) begin
            count <= '0;
            done  <= 1'b1;
            phase <= IDLE;
          end else if (!busy) begin
            count <= fb_count;
            done  <= 1'b1;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
