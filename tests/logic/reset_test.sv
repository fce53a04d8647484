// Reset test: every output of nowvane_ctrl is 0 or 1 during and after reset.
`timescale 1ns/1ps

module reset_test;

  logic        clk_bus = 1'b0;
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;                // unknown until power-on reset
  logic [3:0]  addr    = '0;
  logic [15:0] wdata   = '0;
  logic        we      = 1'b0;

  wire  [15:0] rdata;
  wire         en_vi, en_amp, preset, hold, en_ring, en_out;
  wire  [1:0]  band;
  wire  [15:0] rnc, rnf;
  wire  [6:0]  cs;
  wire  [4:0]  rp;

  int unknown;
  int checks;

  nowvane_ctrl dut (
    .clk_bus(clk_bus), .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en_vi(en_vi), .en_amp(en_amp), .preset(preset), .hold(hold), .en_ring(en_ring), .en_out(en_out),
    .band(band), .rnc(rnc), .rnf(rnf), .cs(cs), .rp(rp)
  );

  always #62.5 clk_bus = ~clk_bus;
  always #15258.789 clk_ref = ~clk_ref;

  // X OR Z BITS
  // rdata is read at every address to cover the reset value of each register.
  task automatic count_unknown(input string when);
    logic [59:0] outputs;
    int found;
    found = 0;
    for (int a = 0; a < 16; a++) begin
      addr = a[3:0];
      #1;
      for (int b = 0; b < 16; b++) if ($isunknown(rdata[b])) found++;
    end
    addr = '0;
    outputs = {en_vi, en_amp, preset, hold, en_ring, en_out, band, rnc, rnf, cs, rp};
    for (int b = 0; b < 60; b++) if ($isunknown(outputs[b])) found++;
    if (found != 0) $display("# unknown output bits %s: %0d", when, found);
    unknown += found;
    checks++;
  endtask

  initial begin
    unknown = 0;
    checks  = 0;
    #10 rst_n = 1'b0;
    #100;
    count_unknown("in reset");
    #40000 rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    count_unknown("after reset");
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
