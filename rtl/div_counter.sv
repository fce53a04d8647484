// CLK_DIV counter that counts the edges inside each reference-domain window.
module div_counter (
  input  logic        clk_div,
  input  logic        rst_n,          // low while EN_RING is low
  input  logic        gate,
  output logic [17:0] count,          // held from one window's end to the next
  output logic        done,           // toggles when count is loaded
  output logic        alive           // toggles every eighth CLK_DIV cycle
);

  logic        rst_div_n;
  logic        gate_div;
  logic        gate_last;
  logic [17:0] running;
  logic [3:0]  phase;

  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_n_sync(rst_div_n));
  sync2 gate_sync (.clk(clk_div), .rst_n(rst_div_n), .d(gate), .q(gate_div));

  assign alive = phase[3];

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gate_last <= 1'b0;
      running   <= '0;
      count     <= '0;
      done      <= 1'b0;
      phase     <= '0;
    end else begin
      phase     <= phase + 4'd1;
      gate_last <= gate_div;

      // WINDOW
      if (gate_div && !gate_last)
        running <= 18'd1;
      else if (gate_div && running != '1)
        running <= running + 18'd1;

      if (!gate_div && gate_last) begin
        count <= running;
        done  <= ~done;
      end
    end
  end

endmodule
