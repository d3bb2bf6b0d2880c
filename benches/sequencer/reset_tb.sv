// ==============================================================================
// reset_tb.sv  unknown outputs after reset, Icarus
// ==============================================================================

`timescale 1ps/1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        fb = 1'b0;
  logic        fbq = 1'b0;
  logic        win = 1'b0;
  logic        late = 1'b0;
  logic        mux_ack = 1'b0;
  logic        bus_we = 1'b0;
  logic [1:0]  bus_addr = 2'd3;
  logic [15:0] bus_wdata = 16'd0;
  logic        fb_running = 1'b0;

  logic [15:0] bus_rdata;
  logic        bias_en, ring_en, pump_en, pump_pre, inj_en, inj_narrow, refdiv_rst, mux_sel, mux_rst;
  logic [5:0]  band;
  logic [3:0]  pcode;
  logic [7:0]  dcode;
  logic [2:0]  ratio;

  logic [51:0] outputs;
  logic [51:0] unknown = '0;
  integer      count;

  nonivo_ctrl dut (.*);

  assign outputs = {bus_rdata, bias_en, ring_en, pump_en, pump_pre, inj_en, inj_narrow, refdiv_rst,
                    mux_sel, mux_rst, band, pcode, dcode, ratio};

  always #5000 clk_ref = ~clk_ref;

  // fb at 50 MHz with fbq a quarter reference period ahead, once started
  always begin
    #2500;
    if (fb_running) fbq = 1'b1;
    #2500;
    if (fb_running) fb = 1'b1;
    #7500;
    if (fb_running) begin
      fbq = 1'b0;
      fb  = 1'b0;
    end
    #7500;
  end

  task automatic sample(input string label);
    integer bit_index;
    for (bit_index = 0; bit_index < 52; bit_index = bit_index + 1)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown[bit_index] = 1'b1;
    $display("%s: outputs %b", label, outputs);
  endtask

  initial begin
    rst_n = 1'b0;
    #2000 sample("in reset, no clock edge yet");
    #40000 sample("in reset, reference running");
    rst_n = 1'b1;
    #500000 sample("after reset, feedback idle");
    fb_running = 1'b1;
    #1000000 sample("after reset, feedback running");
    rst_n = 1'b0;
    #1000 sample("reset again while running");

    count = 0;
    for (int bit_index = 0; bit_index < 52; bit_index = bit_index + 1)
      count = count + unknown[bit_index];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
