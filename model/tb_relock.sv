// ============================================================================
// tb_relock.sv  standby wake with injection straight on
// ============================================================================
`timescale 1ns/1fs

module tb_relock #(
  parameter int         SEED       = 1,
  parameter real        FREF       = 300e6,
  parameter logic [4:0] BAND_RESET = 5'd16,
  parameter logic [9:0] DAC_RESET  = 10'd512,
  parameter logic [1:0] PW_RESET   = 2'd1
);

  localparam real TREF = 1.0 / FREF;

  localparam logic [2:0] TRACK   = 3'd3;
  localparam logic [2:0] STANDBY = 3'd4;

  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] OVERRIDE     = 4'h1;
  localparam logic [3:0] DAC_SET_HIGH = 4'h3;
  localparam logic [3:0] DAC_SET_LOW  = 4'h4;

  // CONTROL values, warm kept set
  localparam logic [7:0] RUN     = 8'h05;
  localparam logic [7:0] SLEEP   = 8'h07;

  localparam int TRACK_LIMIT   = 6000;
  localparam int TRACK_SETTLE  = 1024;
  localparam int TRACK_AVERAGE = 256;
  localparam int SLEEP_CYCLES  = 64;
  localparam int STATE_LIMIT   = 8;
  localparam int PHASES        = 16;
  // the logic judges the wake's crossing as its last wake gain stage ends
  localparam int JUDGED_CYCLES = 248;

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
    .SEED (SEED), .FREF (FREF), .START_LOCKED (1'b1), .START_LEAD (0.0),
    .BAND_RESET (BAND_RESET), .DAC_RESET (DAC_RESET), .PW_RESET (PW_RESET),
    .WARM_RESET (1'b1), .SKIP_CAL_RESET (1'b0)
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

  initial begin
    rst_n = 1'b0;
    #(0.5 * TREF * 1.0e9) rst_n = 1'b1;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  // ==========================================================================
  // Warm start into TRACK
  // ==========================================================================

  // A warm reset enters CAL_DT with the stored band and DAC codes, so the
  // delay code comes from the logic's own calibration walk.
  task automatic reach_track(output bit reached, output real settled, output int code);
    real sum, first, distance, period, code_sum;
    reached = 1'b0;
    settled = 0.0;
    code    = DAC_RESET;
    period  = TREF / u_model.NDIV;
    while (cycle < TRACK_LIMIT && !reached) begin
      @(cycle);
      reached = state == TRACK;
    end
    $display("track_cycle = %0d", cycle);
    if (!reached)
      return;
    $display("dtc = %0d", dtc);
    $display("dtf = %0d", dtf);
    $display("held_residual_hz = %0.6e", u_model.free_running_hz(band, DAC_RESET) - u_model.NDIV * FREF);

    // The phase wraps once a ring period, so it is averaged as a distance
    // from its first value.
    repeat (TRACK_SETTLE) @(cycle);
    first    = phase;
    sum      = 0.0;
    code_sum = 0.0;
    repeat (TRACK_AVERAGE) begin
      @(cycle);
      distance  = phase - first;
      sum      += distance - period * $floor(distance / period + 0.5);
      code_sum += dac;
    end
    settled = first + sum / TRACK_AVERAGE;
    code    = $rtoi(code_sum / TRACK_AVERAGE + 0.5);
    $display("code_track = %0d", code);
    $display("settled_phase_s = %0.9e", settled);
  endtask

  // ==========================================================================
  // One wake
  // ==========================================================================

  int out;
  int track_errors = 0;

  // Every wake starts from the state TRACK settled in: the DAC code is
  // loaded back through the override while the ring is stopped, and standby
  // lasts long enough for the DAC's output pole. The stopped ring restarts
  // from the state it holds, so the wake phase is set by moving that state
  // along the ring cycle, as a different WAKE_PHASE would, without a new
  // build for each phase. The frequency error is taken against the
  // frequency TRACK held, which carries the FTL's own offset.
  task automatic wake(input int index, input int restart, input real error, input real settled,
                      input int code, input real tolerance, input int hold, input int limit);
    int  steady, count, woken;
    real t_wake, distance, half;

    write_register(CONTROL, SLEEP);
    count = 0;
    while (state !== STANDBY && count < STATE_LIMIT) begin
      @(cycle);
      count += 1;
    end
    if (state !== STANDBY) begin
      track_errors += 1;
      return;
    end
    write_register(DAC_SET_HIGH, code[9:2]);
    write_register(DAC_SET_LOW, {6'd0, code[1:0]});
    write_register(OVERRIDE, 8'h02);
    write_register(OVERRIDE, 8'h00);
    repeat (SLEEP_CYCLES) @(cycle);
    u_model.theta[0] = u_model.theta[0] + real'(restart) / PHASES;
    drift = error;
    write_register(CONTROL, RUN);

    woken = 0;
    count = 0;
    while (!woken && count < STATE_LIMIT) begin
      @(cycle);
      woken = ring_en === 1'b1;
      count += 1;
    end
    if (!woken) begin
      track_errors += 1;
      return;
    end
    t_wake = source_edge;
    half   = TREF / u_model.NDIV / 2.0;
    steady = 0;
    count  = 0;
    // at least until the logic has judged the crossing, as its wake gain ends
    while ((steady < hold || count < JUDGED_CYCLES) && count < limit) begin
      if (state !== TRACK || inj_en !== 1'b1)
        track_errors += 1;
      $fdisplay(out, "%0d %0d %.6e %.9e %.9e %0d", index, restart, error,
                source_edge + TREF - t_wake, phase, inverted === 1'b1);
      distance = phase - settled;
      distance = distance - half * $floor(distance / half + 0.5);
      steady   = (distance < tolerance && distance > -tolerance) ? steady + 1 : 0;
      count   += 1;
      @(cycle);
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    string out_name;
    real   settled, error, tolerance;
    int    hold, limit, index, code;
    bit    reached;
    real   errors [0:1];

    if (!$value$plusargs("out=%s", out_name)) out_name = "relock.txt";
    if (!$value$plusargs("error=%g", error)) error = 1e-3;
    if (!$value$plusargs("tolerance=%g", tolerance)) tolerance = 4e-12;
    if (!$value$plusargs("hold=%d", hold)) hold = 64;
    if (!$value$plusargs("limit=%d", limit)) limit = 2000;
    errors[0] = error;
    errors[1] = -error;

    out = $fopen(out_name, "w");
    if (out == 0) begin
      $display("relock_error = cannot open %s", out_name);
      $finish;
    end
    $fdisplay(out, "case restart error time phase inverted");

    wait (rst_n === 1'b1);
    reach_track(reached, settled, code);
    $display("tracking = %0d", reached);
    if (reached) begin
      index = 0;
      for (int restart = 0; restart < PHASES; restart++)
        for (int e = 0; e < 2; e++) begin
          wake(index, restart, errors[e], settled, code, tolerance, hold, limit);
          index += 1;
        end
    end

    $fclose(out);
    $display("track_errors = %0d", track_errors);
    $display("cycles_run = %0d", cycle + 1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
