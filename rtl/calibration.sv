// Calibration on clk_ref: band at VPRE, two-temperature R_N trim, C_S and R_P searches against the count.
module calibration (
  input  logic        clk,             // clk_ref
  input  logic        rst_n,
  input  logic        start,
  input  logic [2:0]  command,         // 1 band, 2 TC first temperature, 3 TC second, 4 C_S, 5 R_P
  input  logic        abort,
  input  logic        host_load,       // new host codes
  input  logic [1:0]  host_band,
  input  logic [7:0]  host_rn,
  input  logic [6:0]  host_cs,
  input  logic [4:0]  host_rp,
  output logic        win_start,
  output logic [1:0]  win_length,
  input  logic        win_idle,
  input  logic        win_done,
  input  logic        win_lost,
  input  logic [17:0] win_count,
  output logic        busy,
  output logic        done,
  output logic        preset,
  output logic [1:0]  band,
  output logic [7:0]  rn,
  output logic [6:0]  cs,
  output logic [4:0]  rp,
  output logic        err_range,
  output logic        err_div,
  output logic        result_toggle
);

  parameter [1:0] RESET_BAND = 2'd1;
  parameter [7:0] RESET_RN   = 8'd128;
  parameter [6:0] RESET_CS   = 7'd64;
  parameter [4:0] RESET_RP   = 5'd16;

  localparam logic [2:0] CMD_BAND = 3'd1, CMD_TC_FIRST = 3'd2, CMD_TC_SECOND = 3'd3, CMD_CS = 3'd4,
                         CMD_RP = 3'd5;

  localparam logic [2:0] IDLE = 3'd0, PREPARE = 3'd1, SETTLE = 3'd2, COUNT = 3'd3,
                         SCAN_SEGMENT = 3'd4, SCAN_CODE = 3'd5, FINISH = 3'd6;

  localparam logic [1:0] WINDOW_16 = 2'd0, WINDOW_32 = 2'd1, WINDOW_256 = 2'd2, WINDOW_128 = 2'd3;

  localparam int TARGET_16   = 1953;
  localparam int TARGET_32   = 3906;
  localparam int BAND_RANGE  = 586;    // 30% of the 16-cycle count
  localparam int FINAL_RANGE = 18;     // 1,953 +- 9 scaled to 32 cycles
  localparam int TARGET_128  = 15625;  // 64 MHz exactly
  localparam int TARGET_256  = 31250;
  localparam int FINE_RANGE  = 31;     // 0.1% of the 256-cycle count
  localparam int SETTLE_CYCLES = 3;

  // TC TRIM CODES
  // eight R_N codes, 0 and 255 measured first
  function automatic logic [7:0] tc_code(input logic [2:0] index);
    case (index)
      3'd0:    tc_code = 8'd0;
      3'd1:    tc_code = 8'd36;
      3'd2:    tc_code = 8'd73;
      3'd3:    tc_code = 8'd109;
      3'd4:    tc_code = 8'd146;
      3'd5:    tc_code = 8'd182;
      3'd6:    tc_code = 8'd219;
      default: tc_code = 8'd255;
    endcase
  endfunction

  function automatic logic [2:0] tc_index(input logic [2:0] step);
    if (step == 3'd0)      tc_index = 3'd0;
    else if (step == 3'd1) tc_index = 3'd7;
    else                   tc_index = step - 3'd1;
  endfunction

  function automatic logic [17:0] distance(input logic [17:0] value, input logic [17:0] target);
    distance = (value >= target) ? value - target : target - value;
  endfunction

  logic [2:0]         state;
  logic [2:0]         command_q;
  logic [1:0]         timer;
  logic [2:0]         step;
  logic [2:0]         bit_index;
  logic [1:0]         cs_phase;        // C_S and R_P: binary steps, then codes c and c + 1
  logic [17:0]        count_low;       // C_S code c over 32 cycles
  logic [1:0]         saved_band;
  logic [7:0]         saved_rn;
  logic [6:0]         saved_cs;
  logic [4:0]         saved_rp;
  logic               tc_ready;        // counts of a whole command 2 that no command 3 has used
  logic               band_near;       // a band so far within 30% of the target
  logic signed [18:0] tc_value [0:7];  // counts at the first temperature, then slopes
  logic [2:0]         segment;
  logic [7:0]         scan_code;
  logic signed [24:0] scan_value;
  logic [30:0]        best_score;
  logic [7:0]         best_code;

  logic [2:0]         index;
  logic signed [18:0] slope;
  logic [6:0]         cs_kept;
  logic [4:0]         rp_kept;
  logic               fine_far;        // this count beyond 0.1% of 64 MHz
  logic               low_far;         // the count of code c beyond 0.1%
  logic signed [18:0] slope_low;
  logic signed [18:0] slope_high;
  logic signed [24:0] low_wide;
  logic signed [24:0] high_wide;
  logic               bracket;
  logic [7:0]         segment_end;
  logic [24:0]        scan_magnitude;
  logic [30:0]        score;

  assign busy       = (state != IDLE);
  assign win_start  = (state == SETTLE) && (timer == '0) && win_idle;
  assign win_length = (command_q == CMD_TC_FIRST || command_q == CMD_TC_SECOND) ? WINDOW_256 :
                      (command_q == CMD_CS && cs_phase != 2'd0)                 ? WINDOW_32  :
                      (command_q == CMD_RP && cs_phase == 2'd0)                 ? WINDOW_128 :
                      (command_q == CMD_RP)                                     ? WINDOW_256 :
                                                                                  WINDOW_16;

  assign index   = tc_index(step);
  assign slope   = $signed({1'b0, win_count}) - tc_value[index];
  assign cs_kept = (win_count >= 18'(TARGET_16)) ? cs : (cs & ~(7'd1 << bit_index));
  assign rp_kept  = (win_count >= 18'(TARGET_128)) ? rp : (rp & ~(5'd1 << bit_index));
  assign fine_far = distance(win_count, 18'(TARGET_256)) > 18'(FINE_RANGE);
  assign low_far  = distance(count_low, 18'(TARGET_256)) > 18'(FINE_RANGE);

  // SCAN
  // The interpolated slope between codes K_k and K_k+1, times their spacing, steps by
  // s_k+1 - s_k a code. Scores are scaled by the other spacing, so that 36- and 37-code
  // segments compare exactly.
  assign slope_low   = tc_value[segment];
  assign slope_high  = tc_value[segment + 3'd1];
  assign low_wide    = {{6{slope_low[18]}}, slope_low};
  assign high_wide   = {{6{slope_high[18]}}, slope_high};
  assign bracket     = (slope_low[18] != slope_high[18]) || (slope_low == 0) || (slope_high == 0);
  assign segment_end = tc_code(segment + 3'd1);
  assign scan_magnitude = scan_value[24] ? -scan_value : scan_value;
  assign score = segment[0] ? (31'(scan_magnitude) << 5) + (31'(scan_magnitude) << 2)
                            : (31'(scan_magnitude) << 5) + (31'(scan_magnitude) << 2) + 31'(scan_magnitude);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      command_q     <= '0;
      timer         <= '0;
      step          <= '0;
      bit_index     <= '0;
      cs_phase      <= '0;
      count_low     <= '0;
      saved_band    <= RESET_BAND;
      saved_rn      <= RESET_RN;
      saved_cs      <= RESET_CS;
      saved_rp      <= RESET_RP;
      tc_ready      <= 1'b0;
      band_near     <= 1'b0;
      for (int i = 0; i < 8; i++) tc_value[i] <= '0;
      segment       <= '0;
      scan_code     <= '0;
      scan_value    <= '0;
      best_score    <= '1;
      best_code     <= RESET_RN;
      done          <= 1'b0;
      preset        <= 1'b0;
      band          <= RESET_BAND;
      rn            <= RESET_RN;
      cs            <= RESET_CS;
      rp            <= RESET_RP;
      err_range     <= 1'b0;
      err_div       <= 1'b0;
      result_toggle <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort && state != IDLE) begin
        // RESTORE ON ABORT
        // The toggle sends the restored codes back to BAND, RN, CS and RP, which may hold host
        // writes that the command dropped.
        state         <= IDLE;
        preset        <= 1'b0;
        band          <= saved_band;
        rn            <= saved_rn;
        cs            <= saved_cs;
        rp            <= saved_rp;
        result_toggle <= ~result_toggle;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state      <= PREPARE;
              command_q  <= command;
              err_range  <= 1'b0;
              err_div    <= 1'b0;
              saved_band <= band;
              saved_rn   <= rn;
              saved_cs   <= cs;
              saved_rp   <= rp;
              step       <= '0;
              cs_phase   <= '0;
              band_near  <= 1'b0;
            end else if (host_load) begin
              band <= host_band;
              rn   <= host_rn;
              cs   <= host_cs;
              rp   <= host_rp;
            end
          end

          // FIRST TRIAL
          // Codes move one reference cycle after EN_OUT has fallen.
          PREPARE: begin
            state <= SETTLE;
            timer <= 2'(SETTLE_CYCLES - 1);
            case (command_q)
              CMD_BAND: begin
                preset <= 1'b1;
                band   <= 2'd3;
              end
              CMD_TC_FIRST: begin
                rn       <= tc_code(3'd0);
                tc_ready <= 1'b0;
              end
              CMD_TC_SECOND: begin
                if (tc_ready) begin
                  rn <= tc_code(3'd0);
                end else begin
                  err_range <= 1'b1;
                  state     <= FINISH;
                end
              end
              // C_S is searched with R_P at its mid code, so that the R_P search that follows
              // has its whole range either side.
              CMD_CS: begin
                cs        <= 7'b1000000;
                rp        <= 5'd16;
                bit_index <= 3'd6;
              end
              CMD_RP: begin
                rp        <= 5'b10000;
                bit_index <= 3'd4;
              end
              default: state <= FINISH;
            endcase
          end

          SETTLE: begin
            if (timer != '0)
              timer <= timer - 2'd1;
            else if (win_idle)
              state <= COUNT;
          end

          COUNT: begin
            if (win_lost) begin
              err_div <= 1'b1;
              band    <= saved_band;
              rn      <= saved_rn;
              cs      <= saved_cs;
              rp      <= saved_rp;
              state   <= FINISH;
            end else if (win_done) begin
              state <= SETTLE;
              timer <= 2'(SETTLE_CYCLES - 1);

              case (command_q)
                // BAND: the slowest band that reaches the target at VPRE
                // err_range is set only when no band measured came within 30%, because the
                // faster bands not measured would be further off still.
                CMD_BAND: begin
                  if (win_count >= 18'(TARGET_16) || band == 2'd0) begin
                    err_range <= !band_near && distance(win_count, 18'(TARGET_16)) > 18'(BAND_RANGE);
                    state     <= FINISH;
                  end else begin
                    band      <= band - 2'd1;
                    band_near <= band_near || distance(win_count, 18'(TARGET_16)) <= 18'(BAND_RANGE);
                  end
                end

                // TC FIRST TEMPERATURE
                CMD_TC_FIRST: begin
                  tc_value[index] <= $signed({1'b0, win_count});
                  if (step == 3'd7) begin
                    rn       <= saved_rn;
                    tc_ready <= 1'b1;
                    state    <= FINISH;
                  end else begin
                    step <= step + 3'd1;
                    rn   <= tc_code(tc_index(step + 3'd1));
                  end
                end

                // TC SECOND TEMPERATURE
                // The slopes overwrite the counts, so another command 3 needs a new command 2.
                CMD_TC_SECOND: begin
                  tc_value[index] <= slope;
                  tc_ready        <= 1'b0;
                  if (step == 3'd1 && ((slope[18] == tc_value[0][18]) && (slope != 0) == (tc_value[0] != 0))) begin
                    // Slopes of one sign at codes 0 and 255 are beyond the trim's reach.
                    err_range <= 1'b1;
                    rn        <= saved_rn;
                    state     <= FINISH;
                  end else if (step == 3'd7) begin
                    segment    <= '0;
                    best_score <= '1;
                    best_code  <= saved_rn;
                    state      <= SCAN_SEGMENT;
                  end else begin
                    step <= step + 3'd1;
                    rn   <= tc_code(tc_index(step + 3'd1));
                  end
                end

                // C_S: seven binary steps, then the nearer of c and c + 1
                CMD_CS: begin
                  case (cs_phase)
                    2'd0: begin
                      if (bit_index == 3'd0) begin
                        cs       <= cs_kept;
                        cs_phase <= 2'd1;
                      end else begin
                        cs        <= cs_kept | (7'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                      end
                    end
                    2'd1: begin
                      count_low <= win_count;
                      if (cs == 7'd127) begin
                        err_range <= distance(win_count, 18'(TARGET_32)) > 18'(FINAL_RANGE);
                        state     <= FINISH;
                      end else begin
                        cs       <= cs + 7'd1;
                        cs_phase <= 2'd2;
                      end
                    end
                    default: begin
                      if (distance(count_low, 18'(TARGET_32)) <= distance(win_count, 18'(TARGET_32))) begin
                        cs        <= cs - 7'd1;
                        err_range <= distance(count_low, 18'(TARGET_32)) > 18'(FINAL_RANGE);
                      end else begin
                        err_range <= distance(win_count, 18'(TARGET_32)) > 18'(FINAL_RANGE);
                      end
                      state <= FINISH;
                    end
                  endcase
                end

                // R_P: five binary steps over 128 cycles, then the nearer of c and c + 1 over 256
                // A kept code beyond 0.1% leaves R_P as it was, as a failed TC trim leaves R_N.
                CMD_RP: begin
                  case (cs_phase)
                    2'd0: begin
                      if (bit_index == 3'd0) begin
                        rp       <= rp_kept;
                        cs_phase <= 2'd1;
                      end else begin
                        rp        <= rp_kept | (5'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                      end
                    end
                    2'd1: begin
                      count_low <= win_count;
                      if (rp == 5'd31) begin
                        err_range <= fine_far;
                        if (fine_far) rp <= saved_rp;
                        state     <= FINISH;
                      end else begin
                        rp       <= rp + 5'd1;
                        cs_phase <= 2'd2;
                      end
                    end
                    default: begin
                      if (distance(count_low, 18'(TARGET_256)) <= distance(win_count, 18'(TARGET_256))) begin
                        err_range <= low_far;
                        rp        <= low_far ? saved_rp : rp - 5'd1;
                      end else begin
                        err_range <= fine_far;
                        if (fine_far) rp <= saved_rp;
                      end
                      state <= FINISH;
                    end
                  endcase
                end

                default: state <= FINISH;
              endcase
            end
          end

          SCAN_SEGMENT: begin
            if (bracket) begin
              scan_code  <= tc_code(segment);
              scan_value <= segment[0] ? (low_wide <<< 5) + (low_wide <<< 2) + low_wide
                                       : (low_wide <<< 5) + (low_wide <<< 2);
              state      <= SCAN_CODE;
            end else if (segment == 3'd6) begin
              rn    <= best_code;
              state <= FINISH;
            end else begin
              segment <= segment + 3'd1;
            end
          end

          SCAN_CODE: begin
            if (score < best_score) begin
              best_score <= score;
              best_code  <= scan_code;
            end
            if (scan_code == segment_end) begin
              if (segment == 3'd6) begin
                rn    <= (score < best_score) ? scan_code : best_code;
                state <= FINISH;
              end else begin
                segment <= segment + 3'd1;
                state   <= SCAN_SEGMENT;
              end
            end else begin
              scan_code  <= scan_code + 8'd1;
              scan_value <= scan_value + high_wide - low_wide;
            end
          end

          FINISH: begin
            state         <= IDLE;
            preset        <= 1'b0;
            done          <= 1'b1;
            result_toggle <= ~result_toggle;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
