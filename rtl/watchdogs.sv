// clk_bus watchdogs on clk_ref and on CLK_DIV.
module watchdogs (
  input  logic       clk,              // clk_bus
  input  logic       rst_n,
  input  logic       ref_alive,        // toggles every clk_ref cycle
  input  logic       div_alive,        // toggles every eighth CLK_DIV cycle
  input  logic       div_watch,        // CLK_DIV must run (clk_ref domain)
  input  logic [3:0] limit,            // clk_ref limit: 2^(limit + 6) bus cycles
  input  logic       clear,
  output logic       err_ref,
  output logic       err_div
);

  localparam logic [3:0] DIV_TICKS = 4'd8;   // 512 bus cycles

  logic        ref_bus, ref_last;
  logic        div_bus, div_last;
  logic        watch_bus;
  logic [5:0]  prescale;
  logic        tick;
  logic [15:0] ref_ticks;
  logic [3:0]  div_ticks;

  sync2 ref_sync   (.clk(clk), .rst_n(rst_n), .d(ref_alive), .q(ref_bus));
  sync2 div_sync   (.clk(clk), .rst_n(rst_n), .d(div_alive), .q(div_bus));
  sync2 watch_sync (.clk(clk), .rst_n(rst_n), .d(div_watch), .q(watch_bus));

  // Both limits are counted in ticks of 64 bus cycles and hold to within one tick.
  assign tick = (prescale == 6'd63);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prescale <= '0;
      ref_last <= 1'b0;
      div_last <= 1'b0;
    end else begin
      prescale <= prescale + 6'd1;
      ref_last <= ref_bus;
      div_last <= div_bus;
    end
  end

  // REFERENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_ticks <= '0;
      err_ref   <= 1'b0;
    end else begin
      if (ref_bus != ref_last || clear)
        ref_ticks <= '0;
      else if (tick && !ref_ticks[limit])
        ref_ticks <= ref_ticks + 16'd1;

      if (clear)
        err_ref <= 1'b0;
      else if (ref_ticks[limit])
        err_ref <= 1'b1;
    end
  end

  // CLK_DIV
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_ticks <= '0;
      err_div   <= 1'b0;
    end else begin
      if (div_bus != div_last || !watch_bus || clear)
        div_ticks <= '0;
      else if (tick && div_ticks != DIV_TICKS)
        div_ticks <= div_ticks + 4'd1;

      if (clear)
        err_div <= 1'b0;
      else if (div_ticks == DIV_TICKS)
        err_div <= 1'b1;
    end
  end

endmodule
