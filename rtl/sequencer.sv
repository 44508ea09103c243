// ============================================================================
// sequencer.sv  band search, acquisition, calibration and tracking
// ============================================================================
`timescale 1ns/1ps

module sequencer #(
  parameter logic [4:0] BAND_RESET      = 5'd16,
  parameter logic [3:0] DTC_RESET       = 4'd8,
  parameter logic [3:0] DTF_RESET       = 4'd8,
  parameter bit         WARM_RESET      = 1'b0,
  parameter int         FINE_PER_COARSE = 12
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        standby,
  input  logic        warm,
  input  logic        skip_cal,
  input  logic        restart,
  input  logic        lost_clear,
  input  logic [7:0]  settle_cycles,
  input  logic [3:0]  acquire_shift,
  input  logic [3:0]  track_shift,
  input  logic        override_band,
  input  logic        override_delay,
  input  logic [4:0]  band_setting,
  input  logic [3:0]  coarse_setting,
  input  logic [3:0]  fine_setting,

  input  logic        count_valid,
  input  logic [11:0] count_value,
  input  logic        early,
  input  logic        late,
  input  logic        crossing,
  input  logic        at_rail,

  output logic [2:0]  state,
  output logic [4:0]  band,
  output logic [3:0]  dtc,
  output logic [3:0]  dtf,
  output logic        inj_en,
  output logic        cp_en,
  output logic        ring_en,
  output logic        div_en,
  output logic        filter_enable,
  output logic        filter_raise,
  output logic [3:0]  filter_shift,
  output logic        filter_load,
  output logic        count_restart,
  output logic        locked,
  output logic        lost,
  output logic        cal_fail,
  output logic        inverted,
  output logic        track_reached,
  output logic        calibrated
);

  // ==========================================================================
  // Encodings and limits
  // ==========================================================================

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] ACQUIRE  = 3'd1;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  localparam logic [2:0] SEARCH_START = 3'd0;
  localparam logic [2:0] SEARCH_BITS  = 3'd1;
  localparam logic [2:0] CHECK_LOW    = 3'd2;
  localparam logic [2:0] CHECK_HIGH   = 3'd3;
  localparam logic [2:0] SEARCH_DONE  = 3'd4;

  localparam logic [11:0] TARGET         = 12'd1024;
  localparam logic [11:0] ACQUIRE_WINDOW = 12'd2;
  localparam logic [11:0] LOCK_WINDOW    = 12'd4;
  localparam logic [8:0]  BALANCE_LOW    = 9'd32;
  localparam logic [8:0]  BALANCE_HIGH   = 9'd224;
  localparam logic [11:0] CAL_TIMEOUT    = 12'd4095;
  localparam logic [11:0] CAL_HOLD       = 12'd511;
  localparam logic [4:0]  WALK_THRESHOLD = 5'd16;
  localparam logic [3:0]  CARRY_UP_FINE  = 4'(16 - FINE_PER_COARSE);
  localparam logic [3:0]  CARRY_DOWN_FINE = 4'(FINE_PER_COARSE - 1);

  // Wake gain stages, 1/2 (1/4 once the ring has slipped), 1/8 and 1/32 LSB
  // a cycle ahead of the TRACK gain, and 4 LSB a slip
  localparam logic [3:0]  WAKE_FAST_SHIFT    = 4'd11;
  localparam logic [3:0]  WAKE_SLIPPED_SHIFT = 4'd10;
  localparam logic [3:0]  WAKE_MEDIUM_SHIFT  = 4'd9;
  localparam logic [3:0]  WAKE_SLOW_SHIFT    = 4'd7;
  localparam logic [3:0]  WAKE_SLIP_SHIFT    = 4'd14;
  localparam logic [7:0]  WAKE_FAST_CYCLES   = 8'd112;
  localparam logic [7:0]  WAKE_MEDIUM_CYCLES = 8'd64;
  localparam logic [7:0]  WAKE_SLOW_CYCLES   = 8'd64;
  localparam logic [7:0]  WAKE_CYCLES        = WAKE_FAST_CYCLES + WAKE_MEDIUM_CYCLES + WAKE_SLOW_CYCLES;
  localparam logic [7:0]  WAKE_SLIP_START    = WAKE_CYCLES - 8'd4;

  localparam logic [2:0]  RESET_STATE    = WARM_RESET ? CAL_DT : BAND;

  // ==========================================================================
  // Count checks
  // ==========================================================================

  logic [11:0] count_distance;
  logic        count_in_acquire;
  logic        count_lost;
  logic        lock_lost;

  assign count_distance   = (count_value > TARGET) ? count_value - TARGET : TARGET - count_value;
  assign count_in_acquire = count_distance <= ACQUIRE_WINDOW;
  assign count_lost       = count_distance > LOCK_WINDOW;

  // A window that closes on the edge of a state entry covered the state
  // before it (a standby, say), so it is not judged. count_restart is high
  // exactly in the first cycle after an entry.
  logic count_judged;

  assign count_judged = count_valid && !count_restart;
  assign lock_lost    = count_judged && count_lost;

  // ==========================================================================
  // State registers
  // ==========================================================================

  logic [2:0]  next_state;
  logic [2:0]  search_phase;
  logic [2:0]  search_bit;
  logic        discard_window;
  logic [11:0] count_low;

  logic [3:0]  gain;
  logic [7:0]  block_count;
  logic [8:0]  early_ones;
  logic        count_ok;

  logic [11:0] cal_timer;
  logic [7:0]  settle_count;
  logic signed [5:0]  walk_vote;
  logic        walked;
  logic        last_up;
  logic        reversed;
  logic [8:0]  average_count;
  logic signed [6:0]  position;
  logic signed [15:0] position_sum;
  logic        applying;
  logic signed [7:0]  apply_steps;
  logic        crossing_type;
  logic        wake_check;
  logic [7:0]  boost_timer;
  logic        relock_pending;
  logic        crossing_last;
  logic        late_last;
  logic        slipped;

  // ==========================================================================
  // Acquisition gain schedule
  // ==========================================================================

  // A block counts as balanced while each sign holds at least an eighth of
  // it. A tighter test stalls the schedule, because at low gain the DAC code
  // dwells for thousands of cycles on one side of the ideal value.

  logic [8:0] block_ones;
  logic       block_end;
  logic       balanced;

  assign block_ones = early_ones + early;
  assign block_end  = block_count == 8'hff;
  assign balanced   = (block_ones >= BALANCE_LOW) && (block_ones <= BALANCE_HIGH);

  // ==========================================================================
  // Delay walk
  // ==========================================================================

  logic signed [5:0]  vote_next;
  logic               step_up;
  logic               step_down;
  logic               at_top;
  logic               at_bottom;
  logic               range_end;
  logic               average_rebase;
  logic               average_last;
  logic signed [6:0]  position_next;
  logic signed [15:0] sum_total;
  logic signed [7:0]  mean_position;
  logic               cal_done;
  logic               cal_failing;

  assign at_top    = (dtc == 4'hf) && (dtf == 4'hf);
  assign at_bottom = (dtc == 4'h0) && (dtf == 4'h0);
  assign vote_next = walk_vote + (late ? 6'sd1 : -6'sd1);

  // The walk waits CAL_HOLD cycles after entry, because after a wake or a
  // restart the pump is still pulling the ring in and its phase would bias
  // the first reversal.
  logic walk_ready;

  assign walk_ready = cal_timer >= CAL_HOLD;

  always_comb begin
    step_up   = 1'b0;
    step_down = 1'b0;
    if (state == CAL_DT && !skip_cal && walk_ready) begin
      if (applying) begin
        step_up   = apply_steps > 0;
        step_down = apply_steps < 0;
      end else begin
        step_up   = vote_next ==  $signed({1'b0, WALK_THRESHOLD});
        step_down = vote_next == -$signed({1'b0, WALK_THRESHOLD});
      end
    end
  end

  assign range_end      = (step_up && at_top) || (step_down && at_bottom);
  assign average_rebase = reversed && average_count == 9'd255;
  assign average_last   = reversed && average_count == 9'd511;
  assign position_next  = (average_rebase ? 7'sd0 : position)
                        + (step_up ? 7'sd1 : 7'sd0) - (step_down ? 7'sd1 : 7'sd0);
  assign sum_total      = position_sum + position;
  assign mean_position  = 8'((sum_total + 16'sd128) >>> 8);

  assign cal_done    = skip_cal ? (settle_count + 8'd1 >= settle_cycles)
                                : (applying && apply_steps == 0);
  assign cal_failing = !skip_cal && (range_end || cal_timer == CAL_TIMEOUT);

  // ==========================================================================
  // Slips after a wake
  // ==========================================================================

  // At the standby limits the ring wakes further off than the injection can
  // hold, so it slips and the XOR sign averages out. A slip crosses the
  // midpoint between two crossings, where the stage-2 sign turns while the
  // stage-1 sign holds, and the XOR sign after it gives the direction. The
  // first cycles after a wake are skipped, because the synchronised signs
  // still come from the stopped ring.
  logic slip;

  assign slip = boost_timer != 8'd0 && boost_timer <= WAKE_SLIP_START
             && crossing != crossing_last && late != late_last;

  // ==========================================================================
  // Next state
  // ==========================================================================

  always_comb begin
    next_state = state;
    if (!enable || standby)
      next_state = STANDBY;
    else if (restart)
      next_state = warm ? CAL_DT : BAND;
    else
      case (state)
        BAND:     if (search_phase == SEARCH_DONE) next_state = ACQUIRE;
        ACQUIRE:  if (at_rail) next_state = BAND;
                  else if (block_end && balanced && gain == 4'd0 && count_ok) next_state = CAL_DT;
        CAL_DT:   if (lock_lost) next_state = BAND;
                  else if (cal_failing) next_state = CAL_FAIL;
                  else if (cal_done) next_state = TRACK;
        TRACK:    if (lock_lost || at_rail) next_state = BAND;
        CAL_FAIL: if (lock_lost || at_rail) next_state = BAND;
        STANDBY:  next_state = (track_reached && !cal_fail) ? TRACK : BAND;
        default:  next_state = BAND;
      endcase
  end

  // ==========================================================================
  // Integral path control
  // ==========================================================================

  always_comb begin
    filter_enable = 1'b0;
    filter_raise  = early;
    filter_shift  = 4'd0;
    case (state)
      ACQUIRE: begin
        filter_enable = 1'b1;
        filter_shift  = gain;
      end
      TRACK: begin
        filter_enable = 1'b1;
        filter_raise  = late;
        // After a wake the FTL starts at 1/2 LSB a cycle and steps down, so
        // a frequency error that standby left is taken out before the DAC's
        // pole lets it hold static error under the injection. A ring that
        // has slipped gets 1/4 LSB instead, because its injection holds less
        // than 1/2 LSB overshoots behind the pole, and it would slip again.
        // The 1/32 stage is there because the 1/8 stage ends up to 5 LSB
        // past the null, which 1/64 takes over a microsecond to return. A
        // stage never drops below the TRACK gain.
        filter_shift  = track_shift;
        if (boost_timer > WAKE_MEDIUM_CYCLES + WAKE_SLOW_CYCLES && track_shift < WAKE_FAST_SHIFT)
          filter_shift = slipped ? WAKE_SLIPPED_SHIFT : WAKE_FAST_SHIFT;
        else if (boost_timer > WAKE_SLOW_CYCLES && track_shift < WAKE_MEDIUM_SHIFT)
          filter_shift = WAKE_MEDIUM_SHIFT;
        else if (boost_timer != 8'd0 && track_shift < WAKE_SLOW_SHIFT)
          filter_shift = WAKE_SLOW_SHIFT;
        if (slip) begin
          filter_raise = !late;
          filter_shift = WAKE_SLIP_SHIFT;
        end
      end
      CAL_FAIL: filter_enable = 1'b1;
      default: ;
    endcase
  end

  assign filter_load = state == BAND && search_phase == SEARCH_START;

  // ==========================================================================
  // Sequencer registers
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET_STATE;
      band           <= BAND_RESET;
      dtc            <= DTC_RESET;
      dtf            <= DTF_RESET;
      inj_en         <= 1'b0;
      cp_en          <= WARM_RESET;
      ring_en        <= 1'b1;
      div_en         <= 1'b1;
      locked         <= 1'b0;
      relock_pending <= 1'b0;
      calibrated     <= 1'b0;
      lost           <= 1'b0;
      cal_fail       <= 1'b0;
      inverted       <= 1'b0;
      track_reached  <= 1'b0;
      count_restart  <= 1'b0;
      search_phase   <= SEARCH_START;
      search_bit     <= 3'd4;
      discard_window <= 1'b0;
      count_low      <= '0;
      gain           <= 4'd10;
      block_count    <= '0;
      early_ones     <= '0;
      count_ok       <= 1'b0;
      cal_timer      <= '0;
      settle_count   <= '0;
      walk_vote      <= '0;
      walked         <= 1'b0;
      last_up        <= 1'b0;
      reversed       <= 1'b0;
      average_count  <= '0;
      position       <= '0;
      position_sum   <= '0;
      applying       <= 1'b0;
      apply_steps    <= '0;
      crossing_type  <= 1'b0;
      wake_check     <= 1'b0;
      boost_timer    <= '0;
      crossing_last  <= 1'b0;
      late_last      <= 1'b0;
      slipped        <= 1'b0;
    end else begin
      state         <= next_state;
      count_restart <= 1'b0;

      // Registered enables
      inj_en  <= next_state == TRACK;
      cp_en   <= next_state == ACQUIRE || next_state == CAL_DT || next_state == CAL_FAIL;
      ring_en <= next_state != STANDBY;
      div_en  <= next_state != STANDBY;

      // Sampler signs of the cycle before
      crossing_last <= crossing;
      late_last     <= late;

      if (lost_clear)
        lost <= 1'b0;

      if (next_state != state) begin

        // State entry
        count_restart <= 1'b1;

        // A wake leaves locked low until the crossing check and one count
        // window have passed
        locked         <= (next_state == TRACK && state == CAL_DT) || next_state == CAL_FAIL;
        relock_pending <= next_state == TRACK && state == STANDBY;

        if (next_state == BAND && (state == TRACK || state == CAL_FAIL || state == CAL_DT) && enable && !standby && !restart)
          lost <= 1'b1;
        case (next_state)
          BAND: begin
            search_phase  <= SEARCH_START;
            cal_fail      <= 1'b0;
            inverted      <= 1'b0;
            track_reached <= 1'b0;
            calibrated    <= 1'b0;
          end
          ACQUIRE: begin
            gain        <= acquire_shift;
            block_count <= '0;
            early_ones  <= '0;
            count_ok    <= 1'b0;
          end
          CAL_DT: begin
            cal_timer     <= '0;
            settle_count  <= '0;
            walk_vote     <= '0;
            walked        <= 1'b0;
            reversed      <= 1'b0;
            average_count <= '0;
            position      <= '0;
            position_sum  <= '0;
            applying      <= 1'b0;
            apply_steps   <= '0;
            cal_fail      <= 1'b0;
            inverted      <= 1'b0;
            track_reached <= 1'b0;
            calibrated    <= 1'b0;
          end
          TRACK: begin
            track_reached <= 1'b1;
            if (state == CAL_DT) begin
              crossing_type <= crossing;
              calibrated    <= !skip_cal;
            end
            wake_check  <= state == STANDBY;
            slipped     <= 1'b0;
            boost_timer <= (state == STANDBY) ? WAKE_CYCLES : 8'd0;
          end
          CAL_FAIL: begin
            cal_fail   <= 1'b1;
            calibrated <= 1'b0;
          end
          STANDBY:
            if (!enable) begin
              track_reached <= 1'b0;
              calibrated    <= 1'b0;
            end
          default: ;
        endcase

      end else begin

        case (state)

          // Band search
          BAND:
            case (search_phase)
              SEARCH_START: begin
                band           <= 5'b10000;
                search_bit     <= 3'd4;
                search_phase   <= SEARCH_BITS;
                discard_window <= 1'b1;
                count_restart  <= 1'b1;
              end
              SEARCH_BITS:
                if (count_valid) begin
                  if (discard_window)
                    discard_window <= 1'b0;
                  else begin
                    count_restart <= 1'b1;
                    if (search_bit == 3'd0) begin
                      band         <= (count_value > TARGET) ? band & 5'b11110 : band;
                      search_phase <= CHECK_LOW;
                    end else begin
                      band <= ((count_value > TARGET) ? band & ~(5'd1 << search_bit) : band)
                            | (5'd1 << (search_bit - 3'd1));
                      search_bit <= search_bit - 3'd1;
                    end
                  end
                end
              CHECK_LOW:
                if (count_valid) begin
                  count_low <= count_value;
                  if (band == 5'd31)
                    search_phase <= SEARCH_DONE;
                  else begin
                    band          <= band + 5'd1;
                    search_phase  <= CHECK_HIGH;
                    count_restart <= 1'b1;
                  end
                end
              CHECK_HIGH:
                if (count_valid) begin
                  if (count_distance >= ((count_low > TARGET) ? count_low - TARGET : TARGET - count_low))
                    band <= band - 5'd1;
                  search_phase <= SEARCH_DONE;
                end
              default: ;
            endcase

          // Gain shifting
          ACQUIRE: begin
            block_count <= block_count + 8'd1;
            early_ones  <= block_end ? 9'd0 : block_ones;
            if (block_end && balanced && gain != 4'd0)
              gain <= gain - 4'd1;
            if (count_judged)
              count_ok <= count_in_acquire;
          end

          // Delay calibration
          CAL_DT: begin
            cal_timer <= cal_timer + 12'd1;
            if (skip_cal)
              settle_count <= settle_count + 8'd1;
            else if (applying) begin
              if (step_up)   apply_steps <= apply_steps - 8'sd1;
              if (step_down) apply_steps <= apply_steps + 8'sd1;
            end else if (walk_ready) begin
              walk_vote <= (step_up || step_down) ? 6'sd0 : vote_next;
              if (step_up || step_down) begin
                walked  <= 1'b1;
                last_up <= step_up;
                if (walked && step_up != last_up)
                  reversed <= 1'b1;
              end
              if (reversed) begin
                average_count <= average_count + 9'd1;
                if (average_count >= 9'd256)
                  position_sum <= sum_total;
              end
              position <= position_next;
              if (average_last) begin
                applying    <= 1'b1;
                apply_steps <= mean_position - 8'(position_next);
              end
            end
            if (step_up) begin
              if (dtf != 4'hf)
                dtf <= dtf + 4'd1;
              else if (dtc != 4'hf) begin
                dtc <= dtc + 4'd1;
                dtf <= CARRY_UP_FINE;
              end
            end
            if (step_down) begin
              if (dtf != 4'h0)
                dtf <= dtf - 4'd1;
              else if (dtc != 4'h0) begin
                dtc <= dtc - 4'd1;
                dtf <= CARRY_DOWN_FINE;
              end
            end
          end

          // Wake crossing check and relock
          TRACK: begin
            if (boost_timer != 8'd0)
              boost_timer <= boost_timer - 8'd1;
            if (slip)
              slipped <= 1'b1;
            // The crossing is judged as the last wake stage ends, because at
            // the standby limits' frequency error the injection can still
            // slip from one crossing to the other while the gain is high.
            if (wake_check && boost_timer == 8'd1) begin
              inverted   <= crossing != crossing_type;
              wake_check <= 1'b0;
            end
            if (relock_pending && !wake_check && !inverted && count_judged && !count_lost) begin
              locked         <= 1'b1;
              relock_pending <= 1'b0;
            end
          end

          STANDBY:
            if (!enable) begin
              track_reached <= 1'b0;
              calibrated    <= 1'b0;
            end

          default: ;
        endcase

      end

      // Register overrides
      if (override_band)
        band <= band_setting;
      if (override_delay) begin
        dtc <= coarse_setting;
        dtf <= fine_setting;
      end
    end

endmodule
