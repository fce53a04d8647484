// Reference-cycle windows on the CLK_DIV counter, with the settled and out-of-range flags.
module monitor (
  input  logic        clk,             // clk_ref
  input  logic        rst_n,
  input  logic        start,           // taken only while idle
  input  logic [1:0]  length,          // 0: 16, 1: 32, 2: 256, 3: 128 reference cycles
  input  logic        abort,
  input  logic        track,           // update settled and out_of_range from 16-cycle windows
  output logic        gate,
  input  logic [17:0] div_count,
  input  logic        div_done,
  output logic        idle,
  output logic        done,            // one-cycle pulse with count
  output logic        lost,            // no count within two windows
  output logic [17:0] count,
  output logic        settled,
  output logic        out_of_range
);

  localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, WAIT = 2'd2;

  localparam int TARGET  = 1953;
  localparam int SETTLED = 9;
  localparam int RANGE   = 58;

  logic [1:0]  state;
  logic [8:0]  timer;
  logic [1:0]  length_q;
  logic        done_ref;
  logic        done_seen;
  logic        result;
  logic [8:0]  last_cycle;
  logic [17:0] error;

  sync2 done_sync (.clk(clk), .rst_n(rst_n), .d(div_done), .q(done_ref));

  always_comb begin
    case (length)
      2'd1:    last_cycle = 9'd31;
      2'd2:    last_cycle = 9'd255;
      2'd3:    last_cycle = 9'd127;
      default: last_cycle = 9'd15;
    endcase
  end

  // div_count is stable once result is seen, because the counter loads it before it toggles
  // div_done.
  assign result = (state == WAIT) && (done_ref != done_seen);
  assign idle   = (state == IDLE);
  assign error  = (count >= 18'(TARGET)) ? count - 18'(TARGET) : 18'(TARGET) - count;

  // WINDOW SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      length_q  <= '0;
      gate      <= 1'b0;
      done_seen <= 1'b0;
      done      <= 1'b0;
      lost      <= 1'b0;
      count     <= '0;
    end else begin
      done_seen <= done_ref;
      done      <= 1'b0;
      lost      <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            state    <= OPEN;
            gate     <= 1'b1;
            timer    <= last_cycle;
            length_q <= length;
          end
        end

        OPEN: begin
          if (abort) begin
            state <= IDLE;
            gate  <= 1'b0;
          end else if (timer == '0) begin
            state <= WAIT;
            gate  <= 1'b0;
            case (length_q)
              2'd1:    timer <= 9'd31;
              2'd2:    timer <= 9'd255;
              2'd3:    timer <= 9'd127;
              default: timer <= 9'd15;
            endcase
          end else begin
            timer <= timer - 9'd1;
          end
        end

        WAIT: begin
          if (abort) begin
            state <= IDLE;
          end else if (result) begin
            state <= IDLE;
            count <= div_count;
            done  <= 1'b1;
          end else if (timer == '0) begin
            state <= IDLE;
            lost  <= 1'b1;
          end else begin
            timer <= timer - 9'd1;
          end
        end

        default: begin
          state <= IDLE;
          gate  <= 1'b0;
        end
      endcase
    end
  end

  // FLAGS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settled      <= 1'b0;
      out_of_range <= 1'b0;
    end else if (!track) begin
      settled      <= 1'b0;
      out_of_range <= 1'b0;
    end else if (done && length_q == 2'd0) begin
      settled      <= (error <= 18'(SETTLED));
      out_of_range <= (error > 18'(RANGE));
    end else if (lost) begin
      // A window with no count at all is flagged as out of range.
      settled      <= 1'b0;
      out_of_range <= 1'b1;
    end
  end

endmodule
