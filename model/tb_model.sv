// ============================================================================
// tb_model.sv  cold start, step response and free run of the model
// ============================================================================
`timescale 1ns/1fs

module tb_model #(
  parameter int         SEED            = 1,
  parameter real        FREF            = 300e6,
  parameter bit         START_LOCKED    = 1'b0,
  parameter real        START_LEAD      = 0.0,
  parameter real        WAKE_PHASE      = 0.25,
  parameter logic [4:0] BAND_RESET      = 5'd16,
  parameter logic [9:0] DAC_RESET       = 10'd512,
  parameter logic [11:0] DAC_FRACTION_RESET = 12'd0,
  parameter logic [3:0] DTC_RESET       = 4'd8,
  parameter logic [3:0] DTF_RESET       = 4'd8,
  parameter logic [1:0] PW_RESET        = 2'd1,
  parameter bit         WARM_RESET      = 1'b0,
  parameter bit         SKIP_CAL_RESET  = 1'b0,
  parameter logic [7:0] SETTLE_RESET    = 8'd6
);

  localparam real TREF = 1.0 / FREF;
  localparam int  NDIV = 16;

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] ACQUIRE  = 3'd1;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  // ==========================================================================
  // Model
  // ==========================================================================

  logic       rst_n;
  logic [3:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we    = 1'b0;
  real        ref_phase    = 0.0;
  real        drift        = 0.0;
  real        noise_scale  = 0.0;
  real        offset_scale = 0.0;

  logic       clk, fb, early, sign1, sign2;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [9:0] dac;
  logic [3:0] dtc, dtf;
  logic [1:0] pw;
  logic       inj_en, cp_en, ring_en, div_en, bias_en, locked, lost, cal_fail, inverted;
  logic [2:0] state;
  int         cycle, failures;
  real        source_edge, phase, pulse_error, fb_lead, vp, vi, ring_hz;

  pll_model #(
    .SEED (SEED), .FREF (FREF), .START_LOCKED (START_LOCKED), .START_LEAD (START_LEAD),
    .WAKE_PHASE (WAKE_PHASE),
    .BAND_RESET (BAND_RESET), .DAC_RESET (DAC_RESET), .DAC_FRACTION_RESET (DAC_FRACTION_RESET), .DTC_RESET (DTC_RESET), .DTF_RESET (DTF_RESET),
    .PW_RESET (PW_RESET), .WARM_RESET (WARM_RESET), .SKIP_CAL_RESET (SKIP_CAL_RESET),
    .SETTLE_RESET (SETTLE_RESET)
  ) u_model (
    .rst_n (rst_n), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we),
    .ref_phase (ref_phase), .drift (drift), .noise_scale (noise_scale), .offset_scale (offset_scale),
    .clk (clk), .fb (fb), .early (early), .sign1 (sign1), .sign2 (sign2), .reg_rdata (reg_rdata),
    .band (band), .dac (dac), .dtc (dtc), .dtf (dtf), .pw (pw), .inj_en (inj_en), .cp_en (cp_en),
    .ring_en (ring_en), .div_en (div_en), .bias_en (bias_en), .locked (locked), .lost (lost),
    .cal_fail (cal_fail), .inverted (inverted), .state (state), .cycle (cycle),
    .source_edge (source_edge), .phase (phase), .pulse_error (pulse_error), .fb_lead (fb_lead),
    .vp (vp), .vi (vi), .ring_hz (ring_hz), .failures (failures)
  );

  // The first source edge comes one period in, so reset is released half a
  // period before it.
  initial begin
    rst_n = 1'b0;
    #(0.5 * TREF * 1.0e9) rst_n = 1'b1;
  end

  function automatic string state_name(input logic [2:0] code);
    case (code)
      BAND:     return "BAND";
      ACQUIRE:  return "ACQUIRE";
      CAL_DT:   return "CAL_DT";
      TRACK:    return "TRACK";
      STANDBY:  return "STANDBY";
      CAL_FAIL: return "CAL_FAIL";
      default:  return "UNKNOWN";
    endcase
  endfunction

  // ==========================================================================
  // Cold start through calibration into TRACK
  // ==========================================================================

  // Counts are reference cycles. The static phase is taken after the pump
  // has settled on the held code, and the FTL average after it has settled
  // with injection on.
  localparam int START_LIMIT   = 60000;
  localparam int CAL_SETTLE    = 64;
  localparam int TRACK_SETTLE  = 2048;
  localparam int TRACK_AVERAGE = 4096;

  task automatic calibrate();
    int  state_cycles [0:5];
    logic [2:0] previous;
    int  entered, track_entry, lead_count, code_count;
    real lead_sum, code_sum, phase_sum, phase_square, error_sum, error_square;
    real cal_phase_low, cal_phase_high;
    real code_cal;
    int  phase_count;
    string order;

    for (int i = 0; i < 6; i++) state_cycles[i] = 0;
    @(cycle);
    previous = state;
    order    = state_name(state);
    entered  = 0;
    track_entry = -1;
    lead_sum = 0.0; lead_count = 0;
    code_sum = 0.0; code_count = 0;
    phase_sum = 0.0; phase_square = 0.0; phase_count = 0;
    error_sum = 0.0; error_square = 0.0;
    cal_phase_low = 1.0; cal_phase_high = -1.0;
    code_cal = -1.0;

    while (cycle < START_LIMIT) begin
      @(cycle);
      if (state != previous) begin
        order   = {order, " ", state_name(state)};
        entered = cycle;
        // held code with its fraction, as the delta-sigma averages it
        if (state == CAL_DT) code_cal = u_model.u_logic.u_filter.accumulator / 4096.0;
        if (state == TRACK) begin
          track_entry = cycle;
          $display("band = %0d", band);
          $display("dtc = %0d", dtc);
          $display("dtf = %0d", dtf);
          $display("pw = %0d", pw);
          $display("code_cal = %0.4f", code_cal);
        end
        previous = state;
      end
      if (state <= CAL_FAIL) state_cycles[state] += 1;
      if (state == CAL_FAIL) break;

      // Pump-held phase with the DAC held
      if (state == CAL_DT && cycle - entered >= CAL_SETTLE) begin
        lead_sum   += fb_lead;
        lead_count += 1;
        if (phase < cal_phase_low)  cal_phase_low  = phase;
        if (phase > cal_phase_high) cal_phase_high = phase;
      end

      // FTL with injection on
      if (state == TRACK && cycle - track_entry >= TRACK_SETTLE) begin
        code_sum     += dac;
        code_count   += 1;
        phase_sum    += phase;
        phase_square += phase * phase;
        error_sum    += pulse_error;
        error_square += pulse_error * pulse_error;
        phase_count  += 1;
        if (code_count == TRACK_AVERAGE) break;
      end
      if (track_entry >= 0 && state != TRACK) break;
    end

    $display("states = %s", order);
    $display("cycles_band = %0d", state_cycles[BAND]);
    $display("cycles_acquire = %0d", state_cycles[ACQUIRE]);
    $display("cycles_cal_dt = %0d", state_cycles[CAL_DT]);
    $display("cycles_track = %0d", state_cycles[TRACK]);
    $display("cycles_cal_fail = %0d", state_cycles[CAL_FAIL]);
    $display("reached_track = %0d", track_entry >= 0);
    $display("held_track = %0d", code_count == TRACK_AVERAGE && state == TRACK);
    if (lead_count > 0) begin
      $display("static_phase_s = %0.6e", lead_sum / lead_count);
      $display("cal_phase_pp_s = %0.6e", cal_phase_high - cal_phase_low);
    end
    if (code_cal >= 0.0)
      $display("held_residual_hz = %0.6e", u_model.free_running_hz(band, code_cal) - NDIV * FREF);
    if (code_count > 0) begin
      $display("code_track = %0.4f", code_sum / code_count);
      $display("track_phase_mean_s = %0.6e", phase_sum / phase_count);
      $display("track_phase_rms_s = %0.6e",
               $sqrt(phase_square / phase_count - (phase_sum / phase_count) ** 2));
      $display("track_pulse_error_mean_s = %0.6e", error_sum / phase_count);
      $display("track_pulse_error_rms_s = %0.6e", $sqrt(error_square / phase_count));
    end
  endtask

  // ==========================================================================
  // Reference step with injection on
  // ==========================================================================

  // The run copies the transistor loop run: a warm start with the pump on
  // and injection off for SETTLE_RESET + 1 cycles, then injection on with
  // the pump parked, the reference stepped at the first injected edge, and
  // the DAC moved to its tracking code at the same edge.
  int clk_rises = 0;
  always @(posedge clk) clk_rises++;

  task automatic write_at(input int rise, input logic [3:0] address, input logic [7:0] data);
    while (clk_rises != rise) @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic step_response(input real step, input int cycles, input int track_code);
    int first;
    first = SETTLE_RESET + 1;
    fork
      if (track_code >= 0) begin
        write_at(2, 4'h3, track_code[9:2]);
        write_at(3, 4'h4, {6'd0, track_code[1:0]});
        write_at(first - 1, 4'h1, 8'h02);
        write_at(first, 4'h1, 8'h00);
      end
      begin
        wait (cycle == first - 2);
        ref_phase = step;
      end
    join_none

    while (cycle < first - 1) begin
      @(cycle);
      $display("before_%0d = %0.6e", cycle, phase);
    end
    $display("injection_before_step = %0d", inj_en);
    while (cycle < first + cycles - 1) begin
      @(cycle);
      if (cycle == first)
        $display("injection_at_step = %0d", inj_en && state == TRACK);
      if (cycle >= first) begin
        $display("response_%0d = %0.6e", cycle - first, phase);
        $display("error_%0d = %0.6e", cycle - first, pulse_error);
      end
    end
    $display("final_state = %0d", state);
  endtask

  // ==========================================================================
  // Free run with standby and wake
  // ==========================================================================

  // Every cycle is printed, so that a test can follow the state, the phase
  // and the pump through a sequence of register writes.
  task automatic free_run(input int cycles, input int standby_at, input int wake_at);
    fork
      if (standby_at >= 0) begin
        write_at(standby_at, 4'h0, 8'h03);
        write_at(wake_at, 4'h0, 8'h01);
      end
    join_none
    while (cycle < cycles - 1) begin
      @(cycle);
      $display("state_%0d = %0d", cycle, state);
      $display("phase_%0d = %0.6e", cycle, phase);
      $display("error_%0d = %0.6e", cycle, pulse_error);
      $display("lead_%0d = %0.6e", cycle, fb_lead);
      $display("vp_%0d = %0.6e", cycle, vp);
      $display("hz_%0d = %0.6e", cycle, ring_hz);
      $display("dac_%0d = %0d", cycle, dac);
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    string mode;
    real   step;
    int    cycles, track_code, standby_at, wake_at;
    if (!$value$plusargs("mode=%s", mode)) mode = "calibrate";
    if (!$value$plusargs("step=%f", step)) step = 30e-12;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 40;
    if (!$value$plusargs("track_code=%d", track_code)) track_code = -1;
    if (!$value$plusargs("noise=%f", noise_scale)) noise_scale = 0.0;
    if (!$value$plusargs("offsets=%f", offset_scale)) offset_scale = 0.0;
    if (!$value$plusargs("standby_at=%d", standby_at)) standby_at = -1;
    if (!$value$plusargs("wake_at=%d", wake_at)) wake_at = -1;

    if (mode == "calibrate")
      calibrate();
    else if (mode == "step")
      step_response(step, cycles, track_code);
    else if (mode == "run")
      free_run(cycles, standby_at, wake_at);
    else if (mode == "curve")
      for (int code = 0; code <= 1024; code += 64)
        $display("curve_%0d = %0.9e", code > 1023 ? 1023 : code,
                 u_model.free_running_hz(BAND_RESET, code > 1023 ? 1023 : code));
    else
      $display("unknown mode %s", mode);

    $display("cycles_run = %0d", cycle + 1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
