// Toggle handshake that carries a bundle of levels from the host port into the clk_ref domain.
module cdc_to_ref #(
  parameter WIDTH = 8,
  parameter [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,     // clk_ref
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic [WIDTH-1:0] dst_next,    // what dst_data takes at the next rising edge
  output logic             dst_update
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             request_meta;
  logic             ack;
  logic             ack_src;
  logic             dst_ready;

  // SOURCE
  // held is loaded only while no transfer is open, so the destination samples a stable bundle.
  // Nothing is sent while the clk_ref domain is still in reset, so that writes made during its
  // release cross as one bundle instead of waiting behind the first.
  sync2 ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_src));
  sync2 ready_sync (.clk(src_clk), .rst_n(src_rst_n), .d(dst_rst_n), .q(dst_ready));

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (dst_ready && request == ack_src && src_data != held) begin
      held    <= src_data;
      request <= ~request;
    end
  end

  // DESTINATION
  // The request's first synchroniser flop runs on the falling edge, which leaves it half a
  // reference cycle (15 us) to settle, and the rising edge that loads dst_data is its second.
  // A request then reaches the sequencer within one and a half reference cycles, not three.
  always_ff @(negedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n)
      request_meta <= 1'b0;
    else
      request_meta <= request;
  end

  // ack comes from the flop that loads dst_data, because the source may load a new bundle as
  // soon as it sees ack.
  assign dst_update = request_meta ^ ack;
  assign dst_next   = dst_update ? held : dst_data;

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      ack      <= 1'b0;
      dst_data <= RESET;
    end else begin
      ack      <= request_meta;
      dst_data <= dst_next;
    end
  end

endmodule
