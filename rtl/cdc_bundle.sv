// Toggle handshake that carries a bundle of levels into another clock domain.
module cdc_bundle #(
  parameter WIDTH = 8,
  parameter [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic [WIDTH-1:0] dst_next,    // what dst_data takes at the next edge
  output logic             dst_update
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_dst;
  logic             ack;
  logic             ack_src;

  // SOURCE
  // held is loaded only while no transfer is open, so the destination samples a stable bundle.
  sync2 ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_src));

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (request == ack_src && src_data != held) begin
      held    <= src_data;
      request <= ~request;
    end
  end

  // DESTINATION
  // ack comes from the flop that loads dst_data, not from the synchroniser, because the
  // source may load a new bundle as soon as it sees ack.
  sync2 request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));

  assign dst_update = request_dst ^ ack;
  assign dst_next   = dst_update ? held : dst_data;

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      ack      <= 1'b0;
      dst_data <= RESET;
    end else begin
      ack      <= request_dst;
      dst_data <= dst_next;
    end
  end

endmodule
