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
  logic        bus_on   = 1'b1;        // clk_bus running, stopped by a host asleep
  logic        div_stop = 1'b0;        // CLK_DIV stopped whatever the model says
  real         div_half_ns = 0.0;      // half period of CLK_DIV from the model, 0 while stopped
  real         div_rise_ns = 0.0;      // start of the model's next FVC step, a rising edge

  wire  [15:0] rdata;
  wire         en_vi, en_amp, preset, hold, en_ring, en_out;
  wire  [1:0]  band;
  wire  [15:0] rnc, rnf;
  wire  [6:0]  cs;
  wire  [4:0]  rp;

  nowvane_ctrl dut (
    .clk_bus(clk_bus), .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en_vi(en_vi), .en_amp(en_amp), .preset(preset), .hold(hold), .en_ring(en_ring), .en_out(en_out),
    .band(band), .rnc(rnc), .rnf(rnf), .cs(cs), .rp(rp)
  );

  // CLOCKS
  always begin                         // 4 MHz host bus
    if (bus_on)
      #125 clk_bus = ~clk_bus;
    else
      @(bus_on);
  end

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

  // CLK_DIV rises at div_rise_ns and whole periods either side, so that a window counts the model's
  // own FVC periods. On a new grid the toggle goes to the edge of its kind nearest half a period
  // ahead, so that the model's update makes no runt pulse.
  real div_grid_ns = -1.0;             // div_rise_ns that the last toggle was placed on
  real div_first_ns;
  real div_toggle_ns;

  always begin
    if (div_half_ns > 0.0 && !div_stop) begin
      if (div_rise_ns != div_grid_ns) begin
        div_grid_ns   = div_rise_ns;
        div_first_ns  = clk_div ? div_rise_ns + div_half_ns : div_rise_ns;
        div_toggle_ns = div_first_ns + 2.0 * div_half_ns
                        * $floor(($realtime + div_half_ns - div_first_ns) / (2.0 * div_half_ns) + 0.5);
        #((div_toggle_ns > $realtime) ? div_toggle_ns - $realtime : 0.0);
      end else
        #(div_half_ns);
      clk_div = ~clk_div;
    end else begin
      div_grid_ns = -1.0;
      @(div_half_ns or div_stop);
    end
  end

  // HELD OUTPUTS
  // While watch is high, every clk_ref cycle compares the codes and enables with those at its rise.
  // The checks run here rather than in cocotb, so a long standby costs no Python call a cycle.
  logic        watch = 1'b0;
  logic [51:0] watched;
  integer      watch_cycles  = 0;
  integer      watch_changes = 0;

  wire  [51:0] held_now = {band, rnc, rnf, cs, rp, en_vi, en_amp, preset, hold, en_ring, en_out};

  always @(posedge watch) begin
    watched       = held_now;
    watch_cycles  = 0;
    watch_changes = 0;
  end

  always @(negedge clk_ref) begin
    if (watch) begin
      watch_cycles = watch_cycles + 1;
      if (held_now !== watched) watch_changes = watch_changes + 1;
    end
  end

  // OUTPUT MOVES
  // moved toggles 0.5 ns after a clk_ref edge at which an output changed, so that cocotb can sleep
  // through a standby. A trigger on the outputs themselves would wake it every cycle, because
  // Icarus shows a zero-width pulse when a flop takes its default and its case value in one step.
  logic        moved = 1'b0;
  logic [51:0] last_outputs;

  always @(posedge clk_ref) begin
    #0.5;
    if (held_now !== last_outputs) begin
      last_outputs = held_now;
      moved = ~moved;
    end
  end

endmodule
