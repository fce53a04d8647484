// Host register port on clk_bus: CTRL, BAND, RN, CS, STATUS, COUNT and RP.
module regs (
  input  logic        clk,             // clk_bus
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // from the clk_ref domain
  input  logic [2:0]  state_code,
  input  logic        standby,         // two clk_bus cycles after HOLD's rise, ahead of state_code
  input  logic        settled,
  input  logic        out_of_range,
  input  logic        err_range,
  input  logic        err_div_ref,
  input  logic        ref_busy,
  input  logic        command_seen,
  input  logic [15:0] count,
  input  logic [1:0]  cal_band,
  input  logic [7:0]  cal_rn,
  input  logic [6:0]  cal_cs,
  input  logic [4:0]  cal_rp,
  input  logic        result_toggle,

  // watchdogs
  input  logic        err_ref,
  input  logic        err_div_watch,

  // to the clk_ref domain
  output logic [1:0]  mode,
  output logic [2:0]  command,
  output logic        command_toggle,
  output logic [1:0]  band,
  output logic [7:0]  rn,
  output logic [6:0]  cs,
  output logic [4:0]  rp,
  output logic        code_toggle,
  output logic [3:0]  limit,
  output logic        clear
);

  parameter [1:0] RESET_BAND  = 2'd1;
  parameter [7:0] RESET_RN    = 8'd128;
  parameter [6:0] RESET_CS    = 7'd64;
  parameter [4:0] RESET_RP    = 5'd16;
  parameter [3:0] RESET_LIMIT = 4'd6;

  localparam logic [3:0] ADDR_CTRL = 4'h0, ADDR_BAND = 4'h1, ADDR_RN = 4'h2, ADDR_CS = 4'h3,
                         ADDR_STATUS = 4'h4, ADDR_COUNT = 4'h5, ADDR_RP = 4'h6;

  logic result_seen;
  logic busy;
  logic write_band, write_rn, write_cs, write_rp, write_ctrl;
  logic load_result;
  logic [2:0] state_read;

  assign write_ctrl  = we && addr == ADDR_CTRL;
  assign write_band  = we && addr == ADDR_BAND;
  assign write_rn    = we && addr == ADDR_RN;
  assign write_cs    = we && addr == ADDR_CS;
  assign write_rp    = we && addr == ADDR_RP;
  assign load_result = (result_toggle != result_seen);

  // A command reads as busy from its write until the clk_ref domain has taken it.
  assign busy = ref_busy || (command_toggle != command_seen);

  // Standby is reported from its own synchroniser, because the status bundle can take three
  // reference cycles to carry it and the short wake allows few more.
  assign state_read = standby ? 3'd4 : state_code;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= 2'd0;
      command        <= 3'd0;
      command_toggle <= 1'b0;
      limit          <= RESET_LIMIT;
      band           <= RESET_BAND;
      rn             <= RESET_RN;
      cs             <= RESET_CS;
      rp             <= RESET_RP;
      code_toggle    <= 1'b0;
      result_seen    <= 1'b0;
      clear          <= 1'b0;
    end else begin
      clear       <= write_ctrl;
      result_seen <= result_toggle;

      if (write_ctrl) begin
        mode  <= wdata[1:0];
        limit <= wdata[11:8];
        if (wdata[4:2] != 3'd0) begin
          command        <= wdata[4:2];
          command_toggle <= ~command_toggle;
        end
      end

      // CODES
      // A host write in the same cycle wins over a calibration result.
      if (write_band)       band <= wdata[1:0];
      else if (load_result) band <= cal_band;
      if (write_rn)         rn <= wdata[7:0];
      else if (load_result) rn <= cal_rn;
      if (write_cs)         cs <= wdata[6:0];
      else if (load_result) cs <= cal_cs;
      if (write_rp)         rp <= wdata[4:0];
      else if (load_result) rp <= cal_rp;

      if (write_band || write_rn || write_cs || write_rp) code_toggle <= ~code_toggle;
    end
  end

  // READS
  always_comb begin
    case (addr)
      ADDR_CTRL:   rdata = {4'd0, limit, 6'd0, mode};
      ADDR_BAND:   rdata = {14'd0, band};
      ADDR_RN:     rdata = {8'd0, rn};
      ADDR_CS:     rdata = {9'd0, cs};
      ADDR_STATUS: rdata = {7'd0, busy, err_div_ref || err_div_watch, err_range, err_ref,
                            out_of_range, settled, state_read};
      ADDR_COUNT:  rdata = count;
      ADDR_RP:     rdata = {11'd0, rp};
      default:     rdata = 16'd0;
    endcase
  end

endmodule
