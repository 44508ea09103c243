// ============================================================================
// tb_bandwidth.sv  injection-off phase transfer of the model
// ============================================================================
`timescale 1ns/1fs

module tb_bandwidth #(
  parameter int         SEED       = 1,
  parameter real        FREF       = 300e6,
  parameter logic [4:0] BAND_RESET = 5'd16,
  parameter logic [9:0] DAC_RESET  = 10'd512,
  parameter logic [1:0] PW_RESET   = 2'd1
);

  localparam real TREF = 1.0 / FREF;

  localparam logic [2:0] CAL_FAIL = 3'd5;

  localparam logic [3:0] OVERRIDE  = 4'h1;
  localparam logic [3:0] DELAY_SET = 4'h5;
  localparam logic [3:0] DAC_SET_HIGH = 4'h3;
  localparam logic [3:0] DAC_SET_LOW  = 4'h4;

  localparam int  FAIL_LIMIT  = 4400;
  localparam int  PUMP_SETTLE = 128;
  localparam real PIN_MARGIN  = 10e-12;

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

  // The walk starts at the top of the delay range, so calibration can only
  // end at a range end or at its timeout.
  pll_model #(
    .SEED (SEED), .FREF (FREF), .START_LOCKED (1'b1), .START_LEAD (0.0),
    .BAND_RESET (BAND_RESET), .DAC_RESET (DAC_RESET), .PW_RESET (PW_RESET),
    .DTC_RESET (4'hf), .DTF_RESET (4'hf),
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
  // Hold in CAL_FAIL
  // ==========================================================================

  // CAL_FAIL runs the loop of ACQUIRE at its lowest gain (pump on, injection
  // off, integral path stepped by the PFD early flop at 1/4096 LSB a cycle)
  // and, unlike ACQUIRE, never leaves while the count holds. It is reached
  // by pinning the delay code at the top of its range before the first walk
  // step. An upward step then hits the range end at once, and downward steps
  // alone can never reverse, so the walk ends at the range end or at the
  // calibration timeout and never passes to TRACK.
  //
  // When the walk heads down at the top, the pin moves to the bottom if the
  // crossing there lies clearly earlier than the pulse, which ends the walk
  // at once instead of at the timeout.
  task automatic enter_cal_fail(output bit reached);
    real half, bottom_error;
    repeat (3) @(posedge clk);
    write_register(OVERRIDE, 8'h04);
    repeat (PUMP_SETTLE) @(cycle);

    if (state !== CAL_FAIL && pulse_error > 0.0) begin
      half         = 0.5 / ring_hz;
      bottom_error = pulse_error - u_model.DTLINE_COARSE[15] - u_model.DTLINE_FINE[15];
      bottom_error = bottom_error - half * $floor(bottom_error / half + 0.5);
      if (bottom_error > PIN_MARGIN && bottom_error < half / 2.0 - PIN_MARGIN)
        write_register(DELAY_SET, 8'h00);
    end

    reached = 1'b0;
    while (cycle < FAIL_LIMIT && !reached) begin
      @(cycle);
      reached = state == CAL_FAIL;
    end
    $display("cal_fail_cycle = %0d", cycle);
  endtask

  // ==========================================================================
  // Modulation sweep
  // ==========================================================================

  int  held_errors = 0;
  int  reference_errors = 0;
  int  out;

  function automatic real modulation(input real amplitude, input real frequency, input int count);
    return amplitude * $sin(2.0 * 3.14159265358979 * frequency * count * TREF);
  endfunction

  // Phase written at a cycle report moves the edge after next, so the first
  // edge of a segment is three ahead of the last report.
  //
  // With the walk on, every segment of one modulation frequency starts the
  // walk from the same seed as a reference segment without stimulus, and
  // the reference's phase is taken off the one written. The walk then
  // cancels from the response, which would otherwise need windows hundreds
  // of times longer for the same error.
  real reference_phase [];
  int  walk_start;

  task automatic segment(input int stimulus, input real amplitude, input real walk,
                         input int reference, input real frequency, input int settle,
                         input int measure);
    int  first;
    real period, difference;
    period = TREF / u_model.NDIV;
    if (reference) begin
      walk_start = u_model.walk_seed;
      reference_phase = new[measure];
      u_model.walk_scale = walk;
      first = cycle + 3;
      while (cycle < first + settle + measure - 1) begin
        @(cycle);
        ref_phase = 0.0;
        if (cycle >= first + settle)
          reference_phase[cycle - first - settle] = phase;
      end
    end
    if (walk != 0.0)
      u_model.walk_seed = walk_start;
    u_model.walk_scale = walk;
    first = cycle + 3;
    while (cycle < first + settle + measure - 1) begin
      @(cycle);
      ref_phase = modulation(amplitude, frequency, cycle + 2 - first);
      if (state !== CAL_FAIL || inj_en !== 1'b0 || cp_en !== 1'b1)
        held_errors += 1;
      if (cycle >= first + settle) begin
        difference = 0.0;
        if (walk != 0.0) begin
          if (reference_phase.size() != measure)
            reference_errors += 1;
          else
            difference = reference_phase[cycle - first - settle];
        end
        difference = phase - difference;
        if (walk != 0.0)
          difference = difference - period * $floor(difference / period + 0.5);
        $fdisplay(out, "%0d %.6e %0d %.15e %.9e %.9e", stimulus, frequency, cycle, source_edge,
                  modulation(amplitude, frequency, cycle - first), difference);
      end
    end
  endtask

  // ==========================================================================
  // In-loop error
  // ==========================================================================

  // rms of the ring's phase against the reference grid with the walk on and
  // no stimulus. The phase wraps once a ring period, so it is taken as a
  // distance from its first value.
  task automatic inloop_error(input real walk, input int settle, input int measure,
                              output real rms);
    real first, distance, sum, square, period;
    period = TREF / u_model.NDIV;
    u_model.walk_scale = walk;
    ref_phase = 0.0;
    repeat (settle) @(cycle);
    first  = phase;
    sum    = 0.0;
    square = 0.0;
    repeat (measure) begin
      @(cycle);
      distance = phase - first;
      distance = distance - period * $floor(distance / period + 0.5);
      sum     += distance;
      square  += distance * distance;
    end
    rms = $sqrt(square / measure - (sum / measure) ** 2);
  endtask

  // The integral path is held by loading the accumulator from DAC_SET every
  // cycle, with the delay override kept so that CAL_FAIL holds. The whole
  // code moves the pump's static phase by up to one LSB's worth, so the pump
  // settles on it before the next tone.
  task automatic hold_integral();
    write_register(DAC_SET_HIGH, dac[9:2]);
    write_register(DAC_SET_LOW, {6'd0, dac[1:0]});
    write_register(OVERRIDE, 8'h06);
    repeat (PUMP_SETTLE) @(cycle);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    string plan_name, out_name;
    int    plan, fields, stimulus, settle, measure, hold, held, reference;
    real   amplitude, walk, frequency, rms, inloop_walk;
    int    inloop_settle, inloop_cycles;
    bit    reached;

    if (!$value$plusargs("plan=%s", plan_name)) plan_name = "bandwidth_plan.txt";
    if (!$value$plusargs("out=%s", out_name)) out_name = "bandwidth.txt";
    if (!$value$plusargs("walk=%g", inloop_walk)) inloop_walk = 1.0;
    if (!$value$plusargs("inloop_settle=%d", inloop_settle)) inloop_settle = 256;
    if (!$value$plusargs("inloop_cycles=%d", inloop_cycles)) inloop_cycles = 4096;
    plan = $fopen(plan_name, "r");
    out  = $fopen(out_name, "w");
    if (plan == 0 || out == 0) begin
      $display("bandwidth_error = cannot open %s or %s", plan_name, out_name);
      $finish;
    end
    $fdisplay(out, "stimulus frequency cycle edge input phase");

    wait (rst_n === 1'b1);
    enter_cal_fail(reached);
    $display("held = %0d", reached);
    if (reached) begin
      repeat (2 * PUMP_SETTLE) @(cycle);
      $display("code_held = %0d", dac);
      inloop_error(inloop_walk, inloop_settle, inloop_cycles, rms);
      $display("inloop_rms_s = %0.6e", rms);

      // A negative amplitude in the plan is that many times the in-loop error
      held = 0;
      forever begin
        fields = $fscanf(plan, "%d %g %g %d %d %g %d %d", stimulus, amplitude, walk, hold, reference,
                         frequency, settle, measure);
        if (fields != 8) break;
        if (hold && !held) begin
          hold_integral();
          held = 1;
        end
        if (amplitude < 0.0) amplitude = -amplitude * rms;
        segment(stimulus, amplitude, walk, reference, frequency, settle, measure);
      end
    end

    $fclose(out);
    $display("held_errors = %0d", held_errors + reference_errors);
    $display("cycles_run = %0d", cycle + 1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
