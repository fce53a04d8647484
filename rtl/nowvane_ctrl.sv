// Control logic of the Nowvane FLL: registers, sequencer, calibration, monitor and watchdogs.
module nowvane_ctrl (
  input  logic        clk_bus,
  input  logic        clk_ref,         // 32.768 kHz
  input  logic        clk_div,         // CLK_DIV, ring / 16
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic        en_vi,
  output logic        en_amp,
  output logic        preset,
  output logic        hold,
  output logic        en_ring,
  output logic        en_out,
  output logic [1:0]  band,
  output logic [15:0] rnc,
  output logic [15:0] rnf,
  output logic [6:0]  cs,
  output logic [4:0]  rp
);

  localparam logic [1:0] RESET_BAND = 2'd1;
  localparam logic [7:0] RESET_RN   = 8'd128;
  localparam logic [6:0] RESET_CS   = 7'd64;
  localparam logic [4:0] RESET_RP   = 5'd16;

  localparam int CTRL_WIDTH   = 29;
  localparam int STATUS_WIDTH = 48;

  localparam logic [CTRL_WIDTH-1:0]   CTRL_RESET   = {1'b0, RESET_RP, RESET_CS, RESET_RN, RESET_BAND,
                                                      1'b0, 3'd0, 2'd0};
  localparam logic [STATUS_WIDTH-1:0] STATUS_RESET = {1'b0, RESET_RP, RESET_CS, RESET_RN, RESET_BAND,
                                                      16'd0, 9'd0};

  // RESETS
  logic rst_bus_n, rst_ref_n, rst_div_n;

  reset_sync bus_reset (.clk(clk_bus), .rst_n(rst_n), .rst_n_sync(rst_bus_n));
  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_ref_n));

  // The CLK_DIV domain is held in reset while the ring is stopped, so a window cut short by a
  // stop leaves nothing behind.
  assign rst_div_n = rst_n & en_ring;

  // REGISTER PORT (clk_bus)
  logic [1:0]  bus_mode;
  logic [2:0]  bus_command;
  logic        bus_command_toggle;
  logic [1:0]  bus_band;
  logic [7:0]  bus_rn;
  logic [6:0]  bus_cs;
  logic [4:0]  bus_rp;
  logic        bus_code_toggle;
  logic [3:0]  bus_limit;
  logic        bus_clear;
  logic        err_ref;
  logic        err_div_watch;
  logic        standby_ref;
  logic        standby_bus;

  logic [STATUS_WIDTH-1:0] status_src;
  logic [STATUS_WIDTH-1:0] status_bus;

  regs #(.RESET_BAND(RESET_BAND), .RESET_RN(RESET_RN), .RESET_CS(RESET_CS), .RESET_RP(RESET_RP)) registers (
    .clk(clk_bus), .rst_n(rst_bus_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .state_code(status_bus[2:0]), .standby(standby_bus), .settled(status_bus[3]),
    .out_of_range(status_bus[4]), .err_range(status_bus[5]), .err_div_ref(status_bus[6]),
    .ref_busy(status_bus[7]), .command_seen(status_bus[8]), .count(status_bus[24:9]),
    .cal_band(status_bus[26:25]), .cal_rn(status_bus[34:27]), .cal_cs(status_bus[41:35]),
    .cal_rp(status_bus[46:42]), .result_toggle(status_bus[47]),
    .err_ref(err_ref), .err_div_watch(err_div_watch),
    .mode(bus_mode), .command(bus_command), .command_toggle(bus_command_toggle),
    .band(bus_band), .rn(bus_rn), .cs(bus_cs), .rp(bus_rp), .code_toggle(bus_code_toggle),
    .limit(bus_limit), .clear(bus_clear)
  );

  sync2 standby_sync (.clk(clk_bus), .rst_n(rst_bus_n), .d(standby_ref), .q(standby_bus));

  // BUS TO REFERENCE
  logic [CTRL_WIDTH-1:0] ctrl_ref;
  logic [CTRL_WIDTH-1:0] ctrl_ref_next;
  logic                  ctrl_update;

  cdc_bundle #(.WIDTH(CTRL_WIDTH), .RESET(CTRL_RESET), .TO_REF(1)) ctrl_crossing (
    .src_clk(clk_bus), .src_rst_n(rst_bus_n),
    .src_data({bus_code_toggle, bus_rp, bus_cs, bus_rn, bus_band, bus_command_toggle, bus_command, bus_mode}),
    .dst_clk(clk_ref), .dst_rst_n(rst_ref_n),
    .dst_data(ctrl_ref), .dst_next(ctrl_ref_next), .dst_update(ctrl_update)
  );

  // SEQUENCER (clk_ref)
  logic [2:0]  state_code;
  logic        cal_start, cal_abort, cal_busy, cal_done, cal_preset;
  logic [2:0]  cal_command;
  logic        seq_mon_start, seq_mon_abort, track, div_watch, seq_busy, command_seen;
  logic        seq_err_div, ref_alive;
  logic        mon_idle, mon_done, mon_lost, mon_gate, settled, out_of_range;
  logic [17:0] mon_count;

  sequencer sequence_control (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .mode(ctrl_ref_next[1:0]), .command_toggle(ctrl_ref_next[5]), .command(ctrl_ref_next[4:2]),
    .cal_done(cal_done), .cal_preset(cal_preset),
    .mon_idle(mon_idle), .mon_done(mon_done), .mon_lost(mon_lost), .mon_count(mon_count),
    .en_vi(en_vi), .en_amp(en_amp), .preset(preset), .hold(hold), .en_ring(en_ring), .en_out(en_out),
    .state_code(state_code), .cal_start(cal_start), .cal_command(cal_command), .cal_abort(cal_abort),
    .mon_start(seq_mon_start), .mon_abort(seq_mon_abort), .track(track), .div_watch(div_watch),
    .busy(seq_busy), .command_seen(command_seen), .err_div(seq_err_div), .alive(ref_alive),
    .standby(standby_ref)
  );

  // CALIBRATION (clk_ref)
  // Any change of the codes or of their write toggle in a new bundle is taken as a host write.
  // Two writes that cross in one bundle leave the toggle as it was and would otherwise be lost.
  logic        host_load;
  logic        cal_win_start;
  logic [1:0]  cal_win_length;
  logic [7:0]  rn_code;
  logic        err_range, cal_err_div, result_toggle;

  assign host_load = ctrl_update && (ctrl_ref_next[28:6] != ctrl_ref[28:6]);

  calibration #(.RESET_BAND(RESET_BAND), .RESET_RN(RESET_RN), .RESET_CS(RESET_CS), .RESET_RP(RESET_RP)) trim (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .start(cal_start), .command(cal_command), .abort(cal_abort),
    .host_load(host_load), .host_band(ctrl_ref_next[7:6]), .host_rn(ctrl_ref_next[15:8]),
    .host_cs(ctrl_ref_next[22:16]), .host_rp(ctrl_ref_next[27:23]),
    .win_start(cal_win_start), .win_length(cal_win_length), .win_idle(mon_idle),
    .win_done(mon_done), .win_lost(mon_lost), .win_count(mon_count),
    .busy(cal_busy), .done(cal_done), .preset(cal_preset),
    .band(band), .rn(rn_code), .cs(cs), .rp(rp),
    .err_range(err_range), .err_div(cal_err_div), .result_toggle(result_toggle)
  );

  rn_decoder #(.RESET_CODE(RESET_RN)) rn_taps (
    .clk(clk_ref), .rst_n(rst_ref_n), .rn(rn_code), .rnc(rnc), .rnf(rnf)
  );

  // MONITOR (clk_ref) AND COUNTER (CLK_DIV)
  logic [17:0] div_count;
  logic        div_done, div_alive;

  monitor window (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .start(cal_busy ? cal_win_start : seq_mon_start),
    .length(cal_busy ? cal_win_length : 2'd0),
    .abort(seq_mon_abort), .track(track), .gate(mon_gate),
    .div_count(div_count), .div_done(div_done),
    .idle(mon_idle), .done(mon_done), .lost(mon_lost), .count(mon_count),
    .settled(settled), .out_of_range(out_of_range)
  );

  div_counter counter (
    .clk_div(clk_div), .rst_n(rst_div_n), .gate(mon_gate),
    .count(div_count), .done(div_done), .alive(div_alive)
  );

  // REFERENCE TO BUS
  logic [15:0] count_status;

  assign count_status = (mon_count > 18'hFFFF) ? 16'hFFFF : mon_count[15:0];
  assign status_src   = {result_toggle, rp, cs, rn_code, band, count_status, command_seen,
                         seq_busy || cal_busy, seq_err_div || cal_err_div, err_range,
                         out_of_range, settled, state_code};

  cdc_bundle #(.WIDTH(STATUS_WIDTH), .RESET(STATUS_RESET)) status_crossing (
    .src_clk(clk_ref), .src_rst_n(rst_ref_n), .src_data(status_src),
    .dst_clk(clk_bus), .dst_rst_n(rst_bus_n),
    .dst_data(status_bus), .dst_next(), .dst_update()
  );

  // WATCHDOGS (clk_bus)
  watchdogs watch (
    .clk(clk_bus), .rst_n(rst_bus_n),
    .ref_alive(ref_alive), .div_alive(div_alive), .div_watch(div_watch),
    .limit(bus_limit), .clear(bus_clear),
    .err_ref(err_ref), .err_div(err_div_watch)
  );

endmodule
