// Toggle handshake that carries a bundle of levels into another clock domain.
module cdc_bundle #(
  parameter WIDTH = 8,
  parameter [WIDTH-1:0] RESET = '0,
  parameter TO_REF = 0                  // the destination is clk_ref, slow beside the source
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
  logic             dst_ready;

  // SOURCE
  // held is loaded only while no transfer is open, so the destination samples a stable bundle.
  sync2 ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_src));

  // Into clk_ref nothing is sent while the destination is in reset, so that writes made during its
  // release cross as one bundle instead of waiting behind the first.
  generate
    if (TO_REF) begin : wait_for_reset
      sync2 ready_sync (.clk(src_clk), .rst_n(src_rst_n), .d(dst_rst_n), .q(dst_ready));
    end else begin : no_wait
      assign dst_ready = 1'b1;
    end
  endgenerate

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
  // Into clk_ref the request's first synchroniser flop runs on the falling edge, which leaves it
  // half a reference cycle (15 us) to settle, and the rising edge that loads dst_data serves as the
  // second. A transfer then lands within one and a half reference cycles instead of three.
  generate
    if (TO_REF) begin : falling_first
      always_ff @(negedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n)
          request_dst <= 1'b0;
        else
          request_dst <= request;
      end
    end else begin : two_flops
      sync2 request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));
    end
  endgenerate

  // ack comes from the flop that loads dst_data, not from the synchroniser, because the
  // source may load a new bundle as soon as it sees ack.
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
