// One-hot R_N taps: coarse segment from the high nibble, fine tap from the low one.
module rn_decoder #(
  parameter [7:0] RESET_CODE = 8'd128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  rn,
  output logic [15:0] rnc,
  output logic [15:0] rnf
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rnc <= 16'd1 << RESET_CODE[7:4];
      rnf <= 16'd1 << RESET_CODE[3:0];
    end else begin
      rnc <= 16'd1 << rn[7:4];
      rnf <= 16'd1 << rn[3:0];
    end
  end

endmodule
