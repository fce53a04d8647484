// The Nowvane IP for SoC simulation: the control logic around the analog macro's model.
`timescale 1ns/1fs

module nowvane_ip #(
  parameter        CORNER      = "tt",    // parameter set of the analog model, tt, ss or ff
  parameter real   TEMP_C      = 27.0,    // die temperature at time 0, analog.temp_c after it
  parameter bit    JITTER      = 1'b0,    // period jitter at the datasheet's estimate, off by default
  parameter int    JITTER_SEED = 1
) (
  input  logic        clk_bus,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        CLK_OUT
);

  logic        en_vi, en_amp, preset, hold, en_ring, en_out;
  logic [1:0]  band;
  logic [15:0] rnc, rnf;
  logic [6:0]  cs;
  logic [4:0]  rp;
  logic        clk_div;

  nowvane_ctrl ctrl (
    .clk_bus(clk_bus), .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en_vi(en_vi), .en_amp(en_amp), .preset(preset), .hold(hold), .en_ring(en_ring), .en_out(en_out),
    .band(band), .rnc(rnc), .rnf(rnf), .cs(cs), .rp(rp)
  );

  nowvane_analog #(.CORNER(CORNER), .TEMP_C(TEMP_C), .JITTER(JITTER), .JITTER_SEED(JITTER_SEED)) analog (
    .EN_VI(en_vi), .EN_AMP(en_amp), .PRESET(preset), .HOLD(hold), .EN_RING(en_ring), .EN_OUT(en_out),
    .BAND(band), .RNC(rnc), .RNF(rnf), .CS(cs), .RP(rp),
    .CLK_OUT(CLK_OUT), .CLK_DIV(clk_div)
  );

endmodule
