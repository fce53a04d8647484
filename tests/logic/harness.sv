// Testbench harness: host clock, reference and a CLK_DIV whose period the model sets.
`timescale 1ns/1fs

module harness;

  logic        clk_bus  = 1'b0;
  logic        clk_ref  = 1'b0;
  logic        clk_div  = 1'b0;
  logic        rst_n;                // unknown until the bench resets it
  logic [3:0]  addr     = '0;
  logic [15:0] wdata    = '0;
  logic        we       = 1'b0;

  logic        ref_on   = 1'b1;        // clk_ref present
  logic        div_stop = 1'b0;        // CLK_DIV stopped whatever the model says
  real         div_half_ns = 0.0;      // half period of CLK_DIV from the model, 0 while stopped

  wire  [15:0] rdata;
  wire         en_vi, en_amp, preset, hold, en_ring, en_out;
  wire  [1:0]  band;
  wire  [15:0] rnc, rnf;
  wire  [6:0]  cs;

  nowvane_ctrl dut (
    .clk_bus(clk_bus), .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en_vi(en_vi), .en_amp(en_amp), .preset(preset), .hold(hold), .en_ring(en_ring), .en_out(en_out),
    .band(band), .rnc(rnc), .rnf(rnf), .cs(cs)
  );

  // CLOCKS
  always #125 clk_bus = ~clk_bus;      // 4 MHz host bus

  // The two halves differ by 1 fs so that the period is exactly 1/32768 s.
  always begin
    if (ref_on) begin
      #15258.789062 clk_ref = 1'b1;
      #15258.789063 clk_ref = 1'b0;
    end else begin
      clk_ref = 1'b0;
      @(ref_on);
    end
  end

  always begin
    if (div_half_ns > 0.0 && !div_stop)
      #(div_half_ns) clk_div = ~clk_div;
    else
      @(div_half_ns or div_stop);
  end

endmodule
