// Mode sequencer on clk_ref: start-up, standby, wake and off, one step each reference cycle.
module sequencer (
  input  logic        clk,             // clk_ref
  input  logic        rst_n,
  input  logic [1:0]  mode,            // 0 off, 1 standby, 2 run, 3 off
  input  logic        command_toggle,
  input  logic [2:0]  command,
  input  logic        cal_done,
  input  logic        cal_preset,
  input  logic        mon_idle,
  input  logic        mon_done,
  input  logic        mon_lost,
  input  logic [17:0] mon_count,
  output logic        en_vi,
  output logic        en_amp,
  output logic        preset,
  output logic        hold,
  output logic        en_ring,
  output logic        en_out,
  output logic [2:0]  state_code,
  output logic        cal_start,
  output logic [2:0]  cal_command,
  output logic        cal_abort,
  output logic        mon_start,
  output logic        mon_abort,
  output logic        track,
  output logic        div_watch,
  output logic        busy,
  output logic        command_seen,
  output logic        err_div,
  output logic        alive,
  output logic        standby          // DOWN_HOLD or STANDBY, for the fast status path
);

  // STATES
  localparam logic [3:0] OFF       = 4'd0,
                         UP_VI     = 4'd1,
                         UP_AMP    = 4'd2,
                         UP_RING   = 4'd3,
                         RUN       = 4'd4,
                         STOP_OUT  = 4'd5,
                         DOWN_HOLD = 4'd6,
                         STANDBY   = 4'd7,
                         WAKE_VI   = 4'd8,
                         WAKE_AMP  = 4'd9,
                         WAKE_RING = 4'd10,
                         CAL       = 4'd11;

  localparam int TARGET     = 1953;
  localparam int WAKE_RANGE = 586;     // 30% of the 16-cycle count

  // A RUN that arrives within SHORT_STANDBY reference cycles of HOLD's rise wakes with V_CNTRL kept.
  // WAKE_VI and WAKE_AMP follow before HOLD falls, so C_F floats for at most SHORT_STANDBY + 2
  // cycles. After six, the first count in RUN is at most 1.12 counts off its settled value at
  // 125 C, against the monitor's +/-9 (doc/droop.md).
  localparam int SHORT_STANDBY = 4;
  localparam int STANDBY_WIDTH = $clog2(SHORT_STANDBY + 2);

  logic [3:0]  state;
  logic [3:0]  next;
  logic        run_mode;
  logic        standby_mode;
  logic        off_mode;
  logic        wake_check;
  logic        wake_check_next;
  logic        restart;
  logic        restart_next;
  logic [STANDBY_WIDTH-1:0] standby_cycles;
  logic        pending;
  logic [2:0]  pending_command;
  logic        wake_far;
  logic [17:0] wake_error;

  assign run_mode     = (mode == 2'd2);
  assign standby_mode = (mode == 2'd1);
  assign off_mode     = !(run_mode || standby_mode);

  assign wake_error = (mon_count >= 18'(TARGET)) ? mon_count - 18'(TARGET) : 18'(TARGET) - mon_count;
  assign wake_far   = mon_lost || (mon_done && wake_error > 18'(WAKE_RANGE));

  // NEXT STATE
  always_comb begin
    next            = state;
    wake_check_next = wake_check;
    restart_next    = restart;

    case (state)
      OFF: begin
        restart_next = 1'b0;
        if (run_mode) next = UP_VI;
      end

      // EN_OUT rises only if the mode is still run at the end of a start or a wake. Off stops the
      // sequence before EN_RING at once, while standby lets it reach EN_RING and leaves through
      // STOP_OUT, so that the part ends in standby as it does from run.
      UP_VI:   next = off_mode ? OFF : UP_AMP;
      UP_AMP:  next = off_mode ? OFF : UP_RING;
      UP_RING: next = run_mode ? RUN : STOP_OUT;

      RUN: begin
        if (!run_mode) begin
          next = STOP_OUT;
        end else if (wake_check && wake_far) begin
          // A wake that finds the ring dead or far off starts again through PRESET.
          next         = STOP_OUT;
          restart_next = 1'b1;
        end else if (wake_check && mon_done) begin
          wake_check_next = 1'b0;
        end else if (pending && !wake_check) begin
          next = CAL;
        end
        if (next != RUN) wake_check_next = 1'b0;
      end

      STOP_OUT: begin
        if (restart || off_mode) next = OFF;
        else if (standby_mode)   next = DOWN_HOLD;
        else                     next = RUN;
      end

      DOWN_HOLD: next = STANDBY;

      STANDBY: begin
        if (run_mode)          next = (standby_cycles <= STANDBY_WIDTH'(SHORT_STANDBY)) ? WAKE_VI : UP_VI;
        else if (!standby_mode) next = OFF;
      end

      WAKE_VI:  next = off_mode ? OFF : WAKE_AMP;
      WAKE_AMP: next = off_mode ? OFF : WAKE_RING;

      WAKE_RING: begin
        if (run_mode) begin
          next            = RUN;
          wake_check_next = 1'b1;
        end else begin
          next = STOP_OUT;
        end
      end

      CAL: begin
        if (!run_mode)     next = STOP_OUT;
        else if (cal_done) next = UP_RING;
      end

      default: next = OFF;
    endcase
  end

  assign cal_start   = (state == RUN) && (next == CAL);
  assign cal_command = pending_command;
  assign cal_abort   = (state == CAL) && (next != CAL) && !cal_done;
  assign mon_start   = (state == RUN) && (next == RUN) && mon_idle;
  assign mon_abort   = ((state == RUN) || (state == CAL)) && (next != state);
  assign track       = (state == RUN) && !wake_check;
  assign busy        = pending || (state == CAL);

  // STATE AND ENABLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      wake_check <= 1'b0;
      restart    <= 1'b0;
      en_vi      <= 1'b0;
      en_amp     <= 1'b0;
      preset     <= 1'b1;
      hold       <= 1'b0;
      en_ring    <= 1'b0;
      en_out     <= 1'b0;
      div_watch  <= 1'b0;
      alive      <= 1'b0;
      standby    <= 1'b0;
    end else begin
      state      <= next;
      wake_check <= wake_check_next;
      restart    <= restart_next;
      alive      <= ~alive;
      standby    <= (next == DOWN_HOLD) || (next == STANDBY);
      div_watch  <= ((next == RUN) && !wake_check_next) || (next == CAL);

      en_vi   <= 1'b0;
      en_amp  <= 1'b0;
      preset  <= 1'b0;
      hold    <= 1'b0;
      en_ring <= 1'b0;
      en_out  <= 1'b0;
      case (next)
        OFF:       preset <= 1'b1;
        UP_VI:     begin en_vi <= 1'b1; preset <= 1'b1; end
        UP_AMP:    begin en_vi <= 1'b1; en_amp <= 1'b1; preset <= 1'b1; end
        UP_RING:   begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; end
        RUN:       begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; en_out <= 1'b1; end
        STOP_OUT:  begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; end
        DOWN_HOLD: begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; hold <= 1'b1; end
        STANDBY:   hold <= 1'b1;
        WAKE_VI:   begin en_vi <= 1'b1; hold <= 1'b1; end
        WAKE_AMP:  begin en_vi <= 1'b1; en_amp <= 1'b1; hold <= 1'b1; end
        WAKE_RING: begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; end
        CAL:       begin en_vi <= 1'b1; en_amp <= 1'b1; en_ring <= 1'b1; preset <= cal_preset; end
        default:   preset <= 1'b1;
      endcase
    end
  end

  // STANDBY LENGTH
  // Cycles since HOLD's rise as the next edge sees them, saturating one past the bound.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      standby_cycles <= STANDBY_WIDTH'(1);
    else if (!hold)
      standby_cycles <= STANDBY_WIDTH'(1);
    else if (standby_cycles <= STANDBY_WIDTH'(SHORT_STANDBY))
      standby_cycles <= standby_cycles + STANDBY_WIDTH'(1);
  end

  // COMMANDS
  // A command stays pending until the sequencer is in RUN.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      command_seen    <= 1'b0;
      pending         <= 1'b0;
      pending_command <= '0;
    end else begin
      if (cal_start) pending <= 1'b0;
      if (command_toggle != command_seen) begin
        command_seen <= command_toggle;
        if (command >= 3'd1 && command <= 3'd5) begin
          pending         <= 1'b1;
          pending_command <= command;
        end
      end
    end
  end

  // ERRORS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      err_div <= 1'b0;
    else if (state == OFF && next == UP_VI)
      err_div <= 1'b0;
    else if (state == RUN && !wake_check && mon_lost)
      err_div <= 1'b1;
  end

  // DOWN_HOLD reports standby already. The status crossing can take three cycles to carry it, so
  // the register port reads standby from the standby flop instead, two clk_bus cycles after HOLD's
  // rise, and a RUN written at once arrives at the next edge.
  always_comb begin
    case (state)
      OFF:                          state_code = 3'd0;
      UP_VI, UP_AMP, UP_RING:       state_code = 3'd1;
      RUN:                          state_code = 3'd2;
      STOP_OUT:                     state_code = 3'd3;
      DOWN_HOLD, STANDBY:           state_code = 3'd4;
      CAL:                          state_code = 3'd5;
      WAKE_VI, WAKE_AMP, WAKE_RING: state_code = 3'd6;
      default:                      state_code = 3'd7;
    endcase
  end

endmodule
