// ============================================================================
// tb_logic.sv  self-checking bench of the logic around the model
// ============================================================================
`timescale 1ns/1fs

module tb_logic #(
  parameter real FREF           = 300e6,
  parameter int  SEED           = 1,
  parameter bit  ALLOW_SKIP_CAL = 1'b0
);

  `include "model_params.svh"

  localparam real TREF  = 1.0 / FREF;
  localparam real TRING = TREF / NDIV;

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] ACQUIRE  = 3'd1;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] OVERRIDE      = 4'h1;
  localparam logic [3:0] BAND_SET      = 4'h2;
  localparam logic [3:0] DAC_SET_HIGH  = 4'h3;
  localparam logic [3:0] DAC_SET_LOW   = 4'h4;
  localparam logic [3:0] DELAY_SET     = 4'h5;
  localparam logic [3:0] GAIN          = 4'h6;
  localparam logic [3:0] PULSE         = 4'h7;
  localparam logic [3:0] SETTLE        = 4'h8;
  localparam logic [3:0] STATUS        = 4'h9;
  localparam logic [3:0] BAND_READ     = 4'ha;
  localparam logic [3:0] DAC_READ_HIGH = 4'hb;
  localparam logic [3:0] DAC_READ_LOW  = 4'hc;
  localparam logic [3:0] DELAY_READ    = 4'hd;
  localparam logic [3:0] COUNT_HIGH    = 4'he;
  localparam logic [3:0] COUNT_LOW     = 4'hf;

  // Cycle limits
  localparam int RUN_LIMIT      = 80000;
  localparam int START_LIMIT    = 30000;
  localparam int CAL_TIMEOUT    = 4096;
  localparam int COUNT_SETTLE   = 1100;
  localparam int WAKE_SETTLE    = 264;   // the crossing is judged 240 cycles after a wake
  localparam int WAKE_HOLD      = 2400;
  localparam int FAIL_HOLD      = 3000;
  localparam int LOSS_LIMIT     = 3000;
  localparam int WINDOW         = 1024;
  localparam int RELOCK_RUN     = 2000;
  localparam int RELOCK_AVERAGE = 256;
  localparam int CAL_SEEDS      = 5;

  // Figures the cases are held to
  localparam real RELOCK_BAND   = 5e-12;
  localparam real RELOCK_LIMIT  = 1e-6;
  localparam real WAKE_ERROR    = 0.0035;
  localparam real CAL_NOISE_PS  = 6.0;

  // ==========================================================================
  // Model
  // ==========================================================================

  logic       rst_n;
  logic [3:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we    = 1'b0;
  real        ref_phase    = 0.0;
  real        drift        = 0.0;
  real        noise_scale  = 2.0;
  real        offset_scale = 1.0;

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
    .SEED (SEED), .FREF (FREF), .PW_RESET (2'(PW_CODE)), .ALLOW_SKIP_CAL (ALLOW_SKIP_CAL)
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

  // ==========================================================================
  // Checks and names
  // ==========================================================================

  string case_name;
  string prefix;
  int    passed = 0;
  int    failed = 0;
  int    model_failures_expected = 0;
  bit    trace = 1'b0;

  initial trace = $test$plusargs("trace");

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("PASS %s %s", prefix, what);
    end else begin
      failed++;
      $display("FAIL %s %s", prefix, what);
    end
  endtask

  function automatic string state_name(input logic [2:0] code);
    case (code)
      BAND:     return "BAND";
      ACQUIRE:  return "ACQUIRE";
      CAL_DT:   return "CAL_DT";
      TRACK:    return "TRACK";
      STANDBY:  return "STANDBY";
      CAL_FAIL: return "CAL_FAIL";
      default:  return $sformatf("%b", code);
    endcase
  endfunction

  task automatic finish_run();
    check(failures == model_failures_expected,
          $sformatf("model assertions: %0d failed, %0d expected", failures, model_failures_expected));
    $display("INFO %s ended at cycle %0d", prefix, cycle);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  // ==========================================================================
  // Delay line and ring geometry
  // ==========================================================================

  // Pulse centre after the source edge, as the model places it
  function automatic real centre_of(input int coarse, input int fine);
    return DTLINE_CENTRE0 + DTLINE_COARSE[coarse] + DTLINE_FINE[fine]
         + (PULSER_WIDTH[pw] - PULSER_WIDTH[PW_CODE]) / 2.0;
  endfunction

  function automatic int nearest_code(input real target);
    int  best;
    real distance, best_distance;
    best = 0;
    best_distance = 1.0;
    for (int c = 0; c < 16; c++)
      for (int f = 0; f < 16; f++) begin
        distance = centre_of(c, f) - target;
        if (distance < 0.0) distance = -distance;
        if (distance < best_distance) begin
          best = 16 * c + f;
          best_distance = distance;
        end
      end
    return best;
  endfunction

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period + 0.5);
  endfunction

  // Band whose frequency at the band-search code is nearest the target
  function automatic int nearest_band(input real target);
    int  best;
    real best_distance, frequency;
    best = 0;
    best_distance = 1.0e12;
    for (int b = 0; b < 32; b++) begin
      frequency = u_model.free_running_hz(b, real'(u_model.u_logic.BAND_CODE));
      if ((frequency > target ? frequency - target : target - frequency) < best_distance) begin
        best = b;
        best_distance = frequency > target ? frequency - target : target - frequency;
      end
    end
    return best;
  endfunction

  // A neighbour within one count (0.1 %) of the nearest band is as good to
  // the counter.
  function automatic bit band_accepted(input int chosen, input real target);
    int  best;
    real best_distance, distance;
    best = nearest_band(target);
    if (chosen == best)
      return 1'b1;
    if (chosen < 0 || chosen > 31)
      return 1'b0;
    best_distance = BAND_HZ[best] > target ? BAND_HZ[best] - target : target - BAND_HZ[best];
    distance      = BAND_HZ[chosen] > target ? BAND_HZ[chosen] - target : target - BAND_HZ[chosen];
    return distance - best_distance < 0.001 * target;
  endfunction

  // Locked crossing type as a phase: the rising p2-n2 crossing against the
  // reference grid minus the p1-n1 crossing under the pulse, modulo a ring
  // period. It differs by half a period between the two crossings.
  task automatic crossing_key(input int cycles, output real key);
    real first, sum, sample;
    sum = 0.0;
    for (int i = 0; i < cycles; i++) begin
      @(cycle);
      sample = phase - (centre_of(dtc, dtf) - pulse_error);
      if (i == 0) first = sample;
      sum += wrap(sample - first, TRING);
    end
    key = wrap(first + sum / cycles, TRING);
  endtask

  // ==========================================================================
  // Register port
  // ==========================================================================

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  // Combinational read within the present clock phase
  task automatic peek(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #0.01;
    data = reg_rdata;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    peek(address, data);
  endtask

  task automatic wait_cycles(input int number);
    repeat (number) @(cycle);
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit, output int waited);
    waited = 0;
    while (state !== target && waited < limit) begin
      @(cycle);
      waited++;
    end
  endtask

  task automatic wait_leave(input logic [2:0] from, input int limit, output int waited);
    waited = 0;
    while (state === from && waited < limit) begin
      @(cycle);
      waited++;
    end
  endtask

  // Status registers against the outputs, read in one clock phase
  task automatic check_status(input string moment);
    logic [7:0] status, band_read, dac_high, dac_low, delay_read;
    bit ok;
    @(negedge clk);
    peek(STATUS, status);
    peek(BAND_READ, band_read);
    peek(DAC_READ_HIGH, dac_high);
    peek(DAC_READ_LOW, dac_low);
    peek(DELAY_READ, delay_read);
    ok = status[2:0] === state && status[3] === locked && status[4] === lost
      && status[5] === cal_fail && status[6] === inverted
      && band_read === {3'd0, band} && {dac_high, dac_low[1:0]} === dac && dac_low[6:2] === 5'd0
      && dac_low[7] === u_model.u_logic.calibrated && delay_read === {dtc, dtf};
    check(ok, $sformatf("registers: %s, STATUS 0x%h and the code reads agree with the outputs", moment, status));
  endtask

  task automatic read_count(output int count);
    logic [7:0] high, low;
    @(negedge clk);
    peek(COUNT_HIGH, high);
    peek(COUNT_LOW, low);
    count = {high, low[3:0]};
  endtask

  // ==========================================================================
  // Injection and wake rules
  // ==========================================================================

  // Injection is allowed only in TRACK reached through a passed CAL_DT, with
  // no CAL_FAIL since, and a wake goes to TRACK exactly when that holds. A
  // skipped calibration counts as passed only where the bench allows it
  // (ALLOW_SKIP_CAL), and never sets the logic's calibrated flag.
  bit   passed_cal    = 1'b0;
  bit   track_ok      = 1'b0;
  bit   skip_seen     = 1'b0;
  bit   failed_since  = 1'b0;
  int   injection_bad = 0;
  int   wake_bad      = 0;
  int   skip_bad      = 0;
  int   flag_bad      = 0;
  int   restart_cycle = -100;
  logic [2:0] last_state;
  bit   started = 1'b0;

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (started && state !== last_state) begin
      if (last_state == STANDBY) begin
        if (!(state == CAL_DT && cycle - restart_cycle <= 4)
            && (state == TRACK) != (track_ok && !failed_since && bias_en)) begin
          wake_bad++;
          $display("INFO %s wake from STANDBY into %s at cycle %0d breaks the wake rule",
                   prefix, state_name(state), cycle);
        end
      end
      if (last_state == CAL_DT && state == TRACK) begin
        passed_cal = !skip_seen;
        track_ok   = !skip_seen || ALLOW_SKIP_CAL;
        if (skip_seen && !ALLOW_SKIP_CAL) begin
          skip_bad++;
          $display("INFO %s TRACK through a skipped calibration at cycle %0d", prefix, cycle);
        end
      end
      if (state == BAND || state == CAL_DT) begin
        passed_cal   = 1'b0;
        track_ok     = 1'b0;
        skip_seen    = 1'b0;
        failed_since = 1'b0;
      end
      if (state == CAL_FAIL) begin
        passed_cal   = 1'b0;
        failed_since = 1'b1;
      end
      $display("INFO %s cycle %0d: %s to %s", prefix, cycle, state_name(last_state), state_name(state));
    end
    if (state == CAL_DT && u_model.u_logic.skip_cal === 1'b1) skip_seen = 1'b1;
    if (state == STANDBY && bias_en === 1'b0) begin
      passed_cal = 1'b0;
      track_ok   = 1'b0;
    end
    if (inj_en !== 1'b0 && (state != TRACK || !track_ok || failed_since)) begin
      if (injection_bad < 5)
        $display("INFO %s injection on in %s at cycle %0d", prefix, state_name(state), cycle);
      injection_bad++;
    end
    if (u_model.u_logic.calibrated !== passed_cal) begin
      if (flag_bad < 5)
        $display("INFO %s calibrated flag %0d in %s at cycle %0d, expected %0d", prefix,
                 u_model.u_logic.calibrated, state_name(state), cycle, passed_cal);
      flag_bad++;
    end
    last_state = state;
    started    = 1'b1;
  end

  // ==========================================================================
  // Cold start
  // ==========================================================================

  int  calibrated_code;
  int  held_code;
  real calibrated_key;

  task automatic cold_start(input string scenario, input bit expect_fail, input real frequency_drift);
    string order, expected_order;
    logic [2:0] previous;
    int  waited, cal_entry, cal_cycles, track_entry, expected_band, count;
    int  acquire_band;
    bit  lost_before;

    order      = state_name(state);
    previous   = state;
    waited     = 0;
    cal_entry  = -1;
    cal_cycles = -1;
    acquire_band = -1;
    while (!(state == TRACK || state == CAL_FAIL) && waited < START_LIMIT) begin
      @(cycle);
      waited++;
      if (state != previous) begin
        order = {order, " ", state_name(state)};
        if (state == ACQUIRE) acquire_band = band;
        if (state == CAL_DT) begin
          cal_entry = cycle;
          held_code = dac;
        end
        if (previous == CAL_DT) cal_cycles = cycle - cal_entry;
        previous = state;
      end
    end
    track_entry = cycle;

    expected_order = expect_fail ? "BAND ACQUIRE CAL_DT CAL_FAIL" : "BAND ACQUIRE CAL_DT TRACK";
    check(order == expected_order, $sformatf("%s: states %s in %0d cycles", scenario, order, waited));

    expected_band = nearest_band(NDIV * FREF / (1.0 + frequency_drift));
    check(band_accepted(acquire_band, NDIV * FREF / (1.0 + frequency_drift)),
          $sformatf("%s: band %0d taken into ACQUIRE, nearest 16 x fref is %0d", scenario, acquire_band,
                    expected_band));
    if (!expect_fail)
      check(cal_cycles > 0 && cal_cycles < CAL_TIMEOUT,
            $sformatf("%s: CAL_DT ends after %0d cycles, before the %0d-cycle timeout", scenario, cal_cycles,
                      CAL_TIMEOUT));
    check(locked === 1'b1 && cp_en === expect_fail && inj_en === !expect_fail,
          $sformatf("%s: lock declared in %s, pump %0d, injection %0d", scenario, state_name(state), cp_en,
                    inj_en));

    // The window restarts at the state change, so the first full one ends
    // 1024 cycles later. A lost flag left from before stays set. In lock fb
    // rises with the reference edge that samples the count, so one edge can
    // fall on either side of a window boundary and a window reads 1023 to
    // 1025.
    lost_before = lost;
    waited = 0;
    while (waited < COUNT_SETTLE && state == previous && lost == lost_before) begin
      @(cycle);
      waited++;
    end
    read_count(count);
    check(state == previous && locked && lost == lost_before && count >= 1023 && count <= 1025,
          $sformatf("%s: %s held for %0d cycles, count %0d in a 1024-cycle window", scenario,
                    state_name(state), waited, count));
    check_status(scenario);
    calibrated_code = 16 * dtc + dtf;
    $display("INFO %s %s: band %0d, dac %0d, delay code %0d,%0d (%0.1f ps), pulse error %0.2f ps", prefix,
             scenario, band, dac, dtc, dtf, centre_of(dtc, dtf) * 1e12, pulse_error * 1e12);
  endtask

  // ==========================================================================
  // Registers after reset, and standby during BAND
  // ==========================================================================

  task automatic register_case();
    logic [7:0] value;
    logic [7:0] expected [16];
    bit ok;
    string differ;
    int waited;

    // Reset values
    expected[CONTROL]       = 8'h01;
    expected[OVERRIDE]      = 8'h00;
    expected[BAND_SET]      = 8'd16;
    expected[DAC_SET_HIGH]  = 8'h80;
    expected[DAC_SET_LOW]   = 8'h00;
    expected[DELAY_SET]     = 8'h88;
    expected[GAIN]          = 8'h6a;
    expected[PULSE]         = 8'(PW_CODE);
    expected[SETTLE]        = 8'd6;
    expected[STATUS]        = 8'h00;
    expected[BAND_READ]     = 8'd16;
    // the band search has loaded its code by the time the bench reads
    expected[DAC_READ_HIGH] = u_model.u_logic.BAND_CODE[9:2];
    expected[DAC_READ_LOW]  = 8'h00;
    expected[DELAY_READ]    = 8'h88;
    expected[COUNT_HIGH]    = 8'h00;
    expected[COUNT_LOW]     = 8'h00;
    wait (rst_n === 1'b1);
    wait_cycles(4);
    ok = 1'b1;
    differ = "";
    @(negedge clk);
    for (int address = 0; address < 16; address++) begin
      peek(4'(address), value);
      if (value !== expected[address]) begin
        ok = 1'b0;
        differ = {differ, $sformatf(" 0x%h reads 0x%h", address, value)};
      end
    end
    check(ok, {"registers: reset values of all sixteen addresses", differ});
    check(pw === 2'(PW_CODE) && band === 5'd16 && dac === u_model.u_logic.BAND_CODE && dtc === 4'd8 && dtf === 4'd8 && bias_en
          && ring_en && div_en && !cp_en && !inj_en, "registers: outputs hold their reset codes");

    // Write and read back, unused bits reading zero
    ok = 1'b1;
    differ = "";
    begin
      logic [3:0] address [8];
      logic [7:0] data [8];
      logic [7:0] readback [8];
      address = '{BAND_SET, DAC_SET_HIGH, DAC_SET_LOW, DELAY_SET, GAIN, PULSE, SETTLE, OVERRIDE};
      data    = '{8'hea, 8'ha5, 8'hfe, 8'h3c, 8'h5c, 8'hfe, 8'h5a, 8'hff};
      readback = '{8'h0a, 8'ha5, 8'h02, 8'h3c, 8'h5c, 8'h02, 8'h5a, 8'h07};
      for (int i = 0; i < 8; i++) begin
        write_register(address[i], data[i]);
        read_register(address[i], value);
        if (value !== readback[i]) begin
          ok = 1'b0;
          differ = {differ, $sformatf(" 0x%h reads 0x%h", address[i], value)};
        end
      end
    end
    check(ok, {"registers: write and read back of BAND_SET to SETTLE and OVERRIDE", differ});

    // Overrides and pulse width on the outputs
    wait_cycles(2);
    check_status("overrides on");
    check(band === 5'd10 && dac === 10'h296 && dtc === 4'd3 && dtf === 4'd12 && pw === 2'd2,
          $sformatf("registers: overrides drive band %0d, dac %0d, delay %0d,%0d, pulse width %0d", band, dac,
                    dtc, dtf, pw));

    // Read-only addresses ignore writes
    write_register(BAND_READ, 8'h1f);
    write_register(DAC_READ_HIGH, 8'h00);
    write_register(DELAY_READ, 8'h00);
    write_register(COUNT_HIGH, 8'hff);
    check(band === 5'd10 && dac === 10'h296 && dtc === 4'd3 && dtf === 4'd12,
          "registers: writes to read-only addresses change nothing");

    // Restore
    write_register(OVERRIDE, 8'h00);
    write_register(BAND_SET, 8'd16);
    write_register(DAC_SET_HIGH, 8'h80);
    write_register(DAC_SET_LOW, 8'h00);
    write_register(DELAY_SET, 8'h88);
    write_register(GAIN, 8'h6a);
    write_register(PULSE, 8'(PW_CODE));
    write_register(SETTLE, 8'd6);
    write_register(OVERRIDE, 8'h07);
    write_register(OVERRIDE, 8'h00);
    check(band === 5'd16 && dac === 10'd512 && dtc === 4'd8 && dtf === 4'd8 && pw === 2'(PW_CODE),
          "registers: overrides put the reset codes back");

    // CONTROL bits, restart reading zero, and standby during BAND
    write_register(CONTROL, 8'h1f);
    read_register(CONTROL, value);
    check(value === 8'h0f, $sformatf("registers: CONTROL 0x1f reads 0x%h (restart reads zero)", value));
    wait_cycles(2);
    check(state == STANDBY && !ring_en && !div_en && !cp_en && !inj_en && bias_en,
          $sformatf("standby in BAND: %s, ring %0d, divider %0d, pump %0d, injection %0d", state_name(state),
                    ring_en, div_en, cp_en, inj_en));
    check_status("standby in BAND");
    write_register(CONTROL, 8'h00);
    wait_cycles(2);
    check(state == STANDBY && !bias_en, "registers: enable low parks in STANDBY with bias_en low");
    write_register(CONTROL, 8'h01);
    wait_leave(STANDBY, 8, waited);
    wait_cycles(2);
    check(state == BAND && !inj_en && ring_en && div_en && dac === u_model.u_logic.BAND_CODE,
          $sformatf("standby in BAND: wake goes to %s with the DAC at mid code", state_name(state)));
  endtask

  // ==========================================================================
  // Standby and wake onto either crossing
  // ==========================================================================

  // The integral code is compared as the filter holds it, because the
  // delta-sigma keeps toggling the DAC's LSB about the held fraction.
  task automatic standby(input string scenario);
    logic [4:0]  frozen_band;
    logic [21:0] frozen_integral;
    logic [7:0]  frozen_delay;
    int waited;
    write_register(CONTROL, 8'h03);
    wait_state(STANDBY, 4, waited);
    frozen_band     = band;
    frozen_integral = u_model.u_logic.u_filter.accumulator;
    frozen_delay    = {dtc, dtf};
    wait_cycles(32);
    check(state == STANDBY && !ring_en && !div_en && !cp_en && !inj_en && band == frozen_band
          && u_model.u_logic.u_filter.accumulator == frozen_integral
          && {dtc, dtf} == frozen_delay && ring_hz == 0.0,
          $sformatf("%s: STANDBY stops ring and divider, pump and injection off, codes kept", scenario));
  endtask

  task automatic wake_case(input string scenario, input int code, output bit landed_other);
    int  waited, wake_cycle, locked_cycle;
    real key, offset;
    standby(scenario);
    if (code != 16 * dtc + dtf) begin
      write_register(DELAY_SET, 8'(code));
      write_register(OVERRIDE, 8'h04);
      write_register(OVERRIDE, 8'h00);
      check(16 * dtc + dtf == code, $sformatf("%s: delay override sets code %0d,%0d", scenario, dtc, dtf));
    end
    write_register(CONTROL, 8'h01);
    wait_leave(STANDBY, 4, waited);
    wake_cycle = cycle;
    check(state == TRACK && inj_en && !cp_en && !locked,
          $sformatf("%s: wake goes straight to %s with injection on and locked %0d", scenario, state_name(state),
                    locked));
    wait_cycles(WAKE_SETTLE - 16);
    crossing_key(16, key);
    offset = wrap(key - calibrated_key, TRING);
    landed_other = offset > TRING / 4.0 || offset < -TRING / 4.0;
    check(inverted === landed_other,
          $sformatf("%s: inverted %0d, ring settled %0.1f ps from the calibrated crossing type", scenario,
                    inverted, offset * 1e12));
    locked_cycle = -1;
    for (int i = WAKE_SETTLE; i < WAKE_HOLD; i++) begin
      @(cycle);
      if (locked && locked_cycle < 0) locked_cycle = cycle;
    end
    check(state == TRACK && !lost, $sformatf("%s: TRACK held %0d cycles after the wake", scenario, WAKE_HOLD));
    if (landed_other)
      check(locked_cycle < 0, $sformatf("%s: locked stays low on the other crossing", scenario));
    else
      check(locked_cycle - wake_cycle >= WINDOW && locked && locked_cycle > 0,
            $sformatf("%s: locked set %0d cycles after the wake, after one count window", scenario,
                      locked_cycle < 0 ? -1 : locked_cycle - wake_cycle));
    check_status(scenario);
  endtask

  // ==========================================================================
  // Calibration under crossing noise
  // ==========================================================================

  // Restart into CAL_DT with the DAC held
  task automatic restart_cal_dt(input int start_code);
    write_register(DELAY_SET, 8'(start_code));
    write_register(DAC_SET_HIGH, 8'(held_code >> 2));
    write_register(DAC_SET_LOW, 8'(held_code & 3));
    @(negedge clk);
    reg_addr      = OVERRIDE;
    reg_wdata     = 8'h06;
    reg_we        = 1'b1;
    @(negedge clk);
    reg_addr      = CONTROL;
    reg_wdata     = 8'h15;
    restart_cycle = cycle;
    @(negedge clk);
    reg_addr      = OVERRIDE;
    reg_wdata     = 8'h00;
    @(negedge clk);
    reg_we        = 1'b0;
  endtask

  // Each run restarts from TRACK with the same start code and the DAC held
  // at the code that ACQUIRE left, because the static phase that the pump
  // needs, and with it the crossing, moves about 10 ps for each LSB. The
  // restart is written in the cycle after the override, so a single pulse
  // lands at the start code.
  task automatic recalibration(input string scenario, input real noise_ps, input int start_code,
                               output real centre, output bit ok);
    int waited, crossing_count;
    real crossing_sum;
    noise_scale = noise_ps;
    restart_cal_dt(start_code);
    check(state == CAL_DT && 16 * dtc + dtf == start_code && dac == held_code && !inj_en && cp_en,
          $sformatf("%s: restart into %s at code %0d,%0d with the DAC held at %0d", scenario, state_name(state),
                    dtc, dtf, dac));

    waited = 2;
    crossing_sum = 0.0;
    crossing_count = 0;
    while (state == CAL_DT && waited < CAL_TIMEOUT + 100) begin
      @(cycle);
      waited++;
      if (waited > CAL_TIMEOUT / 16 && state == CAL_DT) begin
        crossing_sum += centre_of(dtc, dtf) - pulse_error;
        crossing_count++;
      end
    end
    centre = centre_of(dtc, dtf);
    ok = state == TRACK && waited < CAL_TIMEOUT;
    if (crossing_count > 0)
      $display("INFO %s %s: mean crossing during the walk at %0.2f ps, final pulse centre %0.2f ps", prefix,
               scenario, crossing_sum / crossing_count * 1e12, centre * 1e12);
    check(ok, $sformatf("%s: ends in %s after %0d cycles at code %0d,%0d (%0.1f ps)", scenario,
                        state_name(state), waited, dtc, dtf, centre * 1e12));
    wait_cycles(200);
    check(state == TRACK && locked && !lost, $sformatf("%s: TRACK held after calibration", scenario));
  endtask

  // ==========================================================================
  // Calibration that cannot succeed
  // ==========================================================================

  logic chatter    = 1'b0;
  bit   chattering = 1'b0;

  always @(negedge clk) if (chattering) chatter = !chatter;

  task automatic restart_calibration();
    @(negedge clk);
    reg_addr      = CONTROL;
    reg_wdata     = 8'h15;
    reg_we        = 1'b1;
    restart_cycle = cycle;
    @(negedge clk);
    reg_we        = 1'b0;
  endtask

  task automatic cal_fail_hold(input string scenario);
    int  waited, count;
    logic [21:0] start_accumulator;
    bit  held;

    // The pump holds the drift at a static phase while the integral path
    // follows the PFD at 1/4096 LSB a cycle, so the accumulator shows it
    // long before the DAC code moves.
    drift = -0.001;
    start_accumulator = u_model.u_logic.u_filter.accumulator;
    held = 1'b1;
    for (waited = 0; waited < FAIL_HOLD; waited++) begin
      @(cycle);
      held &= state == CAL_FAIL && locked && !lost && !inj_en && cp_en;
    end
    read_count(count);
    check(held && count >= 1023 && count <= 1025,
          $sformatf("%s: CAL_FAIL held on the pump for %0d cycles under a 0.1 %% drift, count %0d", scenario,
                    FAIL_HOLD, count));
    check(u_model.u_logic.u_filter.accumulator > start_accumulator + 22'd1024,
          $sformatf("%s: integral path follows the drift on the PFD (%0d to %0d in 1/4096 LSB)", scenario,
                    start_accumulator, u_model.u_logic.u_filter.accumulator));
    drift = 0.0;
    check_status(scenario);
  endtask

  task automatic cal_fail_wake(input string scenario);
    int waited;
    standby(scenario);
    write_register(CONTROL, 8'h01);
    wait_leave(STANDBY, 4, waited);
    check(state == BAND && !inj_en && !cal_fail,
          $sformatf("%s: wake after CAL_FAIL goes to %s, injection off", scenario, state_name(state)));
    wait_cycles(64);
    check(state == BAND && !inj_en, $sformatf("%s: band search runs again", scenario));
  endtask

  // ==========================================================================
  // Calibration against the model's crossing
  // ==========================================================================

  // The walk centres the sampler's decision, which sits DECISION_MINUS_CENTRE
  // and the first sampler's offset from the pulse centre, so that instant is
  // held to the mean crossing of the walk's settled part.
  task automatic seeded_calibration(input string scenario, input int seed, input int start_code);
    int  waited, entry, crossing_count;
    real crossing_sum, crossing, instant, fine_step;
    noise_scale = CAL_NOISE_PS;
    u_model.noise_seed = seed;
    restart_cal_dt(start_code);

    entry = cycle;
    waited = 0;
    crossing_sum = 0.0;
    crossing_count = 0;
    while (state == CAL_DT && waited < CAL_TIMEOUT + 100) begin
      @(cycle);
      waited++;
      if (state == CAL_DT && cycle - entry > u_model.u_logic.u_sequencer.CAL_HOLD + 64) begin
        crossing_sum += centre_of(dtc, dtf) - pulse_error;
        crossing_count++;
      end
    end
    noise_scale = 2.0;
    fine_step = (DTLINE_FINE[15] - DTLINE_FINE[0]) / 15.0;
    crossing  = crossing_count > 0 ? crossing_sum / crossing_count : 0.0;
    instant   = centre_of(dtc, dtf) + DECISION_MINUS_CENTRE + u_model.sampler_offset[0] * offset_scale;
    check(state == TRACK && crossing_count > 0
          && instant - crossing <= fine_step && crossing - instant <= fine_step,
          $sformatf("%s: %s after %0d cycles, decision %0.2f ps from the mean crossing (fine step %0.2f ps)",
                    scenario, state_name(state), waited, (instant - crossing) * 1e12, fine_step * 1e12));
    wait_cycles(200);
  endtask

  // ==========================================================================
  // Wakes that test the count window and the wake gain
  // ==========================================================================

  // The wake is written so that the edge entering TRACK also closes the
  // window that covered standby, whose count is near zero.
  task automatic boundary_wake(input string scenario);
    int  waited, count;
    bit  closed_on_entry;
    write_register(CONTROL, 8'h03);
    wait_state(STANDBY, 4, waited);
    wait_cycles(32);
    @(negedge clk);
    while (u_model.u_logic.u_count.timer != 10'(WINDOW - 3)) @(negedge clk);
    write_register(CONTROL, 8'h01);
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (state == STANDBY && waited < 4);
    closed_on_entry = u_model.u_logic.u_count.valid === 1'b1;
    count = u_model.u_logic.u_count.count;
    check(state == TRACK && closed_on_entry,
          $sformatf("%s: the window over standby (count %0d) closes on the edge entering %s", scenario, count,
                    state_name(state)));
    wait_cycles(WAKE_HOLD);
    check(state == TRACK && !lost, $sformatf("%s: TRACK held %0d cycles after the wake", scenario, WAKE_HOLD));
  endtask

  // Relock time is the last cycle out of RELOCK_BAND from the phase that the
  // run settles on, measured on the pulse's error to its crossing.
  task automatic wake_relock(input string scenario, input real error);
    real errors [RELOCK_RUN];
    real settled, limit_ns;
    int  waited, last_out;
    write_register(CONTROL, 8'h03);
    wait_state(STANDBY, 4, waited);
    drift = (1.0 + drift) * (1.0 + error) - 1.0;
    wait_cycles(32);
    write_register(CONTROL, 8'h01);
    wait_leave(STANDBY, 4, waited);
    for (int i = 0; i < RELOCK_RUN; i++) begin
      @(cycle);
      errors[i] = pulse_error;
      if (trace)
        $display("TRACE wake cycle %0d pulse error %0.2f ps dac %0d shift %0d", i, pulse_error * 1e12, dac,
                 u_model.u_logic.u_sequencer.filter_shift);
    end
    settled = 0.0;
    for (int i = RELOCK_RUN - RELOCK_AVERAGE; i < RELOCK_RUN; i++)
      settled += errors[i] / RELOCK_AVERAGE;
    last_out = -1;
    for (int i = 0; i < RELOCK_RUN; i++)
      if (errors[i] - settled > RELOCK_BAND || settled - errors[i] > RELOCK_BAND) last_out = i;
    limit_ns = RELOCK_LIMIT * 1e9;
    check(state == TRACK && !lost && last_out + 1 < RELOCK_RUN - RELOCK_AVERAGE
          && (last_out + 1) * TREF <= RELOCK_LIMIT,
          $sformatf("%s: phase within %0.0f ps after %0.0f ns (limit %0.0f ns)", scenario, RELOCK_BAND * 1e12,
                    (last_out + 1) * TREF * 1e9, limit_ns));
  endtask

  // ==========================================================================
  // Lock window edges and a DAC rail
  // ==========================================================================

  // The pulses are cut at the model, so the ring runs free at the drift and
  // the count shows it. The logic stays in TRACK and its FTL sees a random
  // sign.
  task automatic window_edges(input string scenario);
    int waited, count;
    bit held;
    force u_model.inject_on = 1'b0;
    for (int side = 0; side < 2; side++) begin
      drift = side == 0 ? 0.003 : -0.003;
      held  = 1'b1;
      for (int i = 0; i < 2 * WINDOW + 64; i++) begin
        @(cycle);
        held &= state == TRACK && !lost;
      end
      read_count(count);
      check(held && (side == 0 ? count >= 1026 && count <= 1028 : count >= 1020 && count <= 1022),
            $sformatf("%s: %+0.1f %% drift holds TRACK, count %0d", scenario, drift * 100.0, count));
    end
    drift = 0.005;
    wait_leave(TRACK, 2 * WINDOW + 64, waited);
    read_count(count);
    check(state == BAND && lost && !inj_en,
          $sformatf("%s: +0.5 %% drift is lost after %0d cycles, last count %0d", scenario, waited, count));
    release u_model.inject_on;
    drift = 0.0;
    write_register(STATUS, 8'h10);
  endtask

  // The DAC is loaded near its top in standby and the ring slowed so that
  // the FTL needs a code past 1023.
  task automatic rail_run(input string scenario);
    int  waited, highest;
    real balance;
    write_register(CONTROL, 8'h03);
    wait_state(STANDBY, 4, waited);
    write_register(DAC_SET_HIGH, 8'(1012 >> 2));
    write_register(DAC_SET_LOW, 8'(1012 & 3));
    write_register(OVERRIDE, 8'h02);
    write_register(OVERRIDE, 8'h00);
    balance = NDIV * FREF / u_model.free_running_hz(band, 1012.0) - 1.0;
    drift = (1.0 + balance) * (1.0 - 0.003) - 1.0;
    wait_cycles(200);
    write_register(CONTROL, 8'h01);
    highest = 0;
    waited  = 0;
    while ((state == TRACK || state == STANDBY) && waited < WINDOW) begin
      @(cycle);
      waited++;
      if (dac > highest) highest = dac;
    end
    check(state == BAND && lost && !inj_en && highest == 1023,
          $sformatf("%s: FTL reaches code %0d and the rail ends TRACK after %0d cycles into %s, lost %0d", scenario,
                    highest, waited, state_name(state), lost));
    drift = 0.0;
  endtask

  // ==========================================================================
  // Plans
  // ==========================================================================

  // Main plan: registers, standby in BAND, cold start, wakes onto both
  // crossings, calibration under noise, loss of lock and relock, a run to
  // the DAC's top rail.
  task automatic main_plan();
    bit  other_first, other_second, ok, quiet_ok;
    int  waited, start_code, shifted_code;
    real centre_quiet, centre_noisy, target, noise;

    register_case();
    cold_start("cold start", 1'b0, 0.0);
    if (state != TRACK) return;

    // Calibration from an eighth of a ring period away, at 0, 2 and 6 ps
    target = centre_of(calibrated_code / 16, calibrated_code % 16) - TRING / 8.0;
    if (target < centre_of(0, 0)) target += TRING / 4.0;
    start_code = nearest_code(target);
    recalibration("CAL_DT at 0 ps noise", 0.0, start_code, centre_quiet, quiet_ok);
    for (int i = 0; i < 2; i++) begin
      noise = i == 0 ? 2.0 : 6.0;
      recalibration($sformatf("CAL_DT at %0.0f ps noise", noise), noise, start_code, centre_noisy, ok);
      if (ok && quiet_ok)
        check((centre_noisy - centre_quiet) < 2e-12 && (centre_quiet - centre_noisy) < 2e-12,
              $sformatf("CAL_DT at %0.0f ps noise: code %0.2f ps from the noiseless one", noise,
                        (centre_noisy - centre_quiet) * 1e12));
    end
    noise_scale = 2.0;
    if (state != TRACK) return;

    // Wakes onto both crossings, against the crossing of the last calibration
    crossing_key(16, calibrated_key);
    wake_case("wake", 16 * dtc + dtf, other_first);
    target = centre_of(dtc, dtf) + TRING / 2.0;
    if (target > centre_of(15, 15)) target -= TRING;
    shifted_code = nearest_code(target);
    wake_case("wake half a ring period later", shifted_code, other_second);
    check(other_first != other_second, "wake: pulses half a ring period apart land on different crossing types");
    if (state != TRACK) return;

    // After a wake fb is not aligned with the reference, so a warm restart
    // opens CAL_DT with the pump pulling in
    recalibration("CAL_DT after a wake", 2.0, start_code, centre_noisy, ok);
    if (ok && quiet_ok)
      check((centre_noisy - centre_quiet) < 2e-12 && (centre_quiet - centre_noisy) < 2e-12,
            $sformatf("CAL_DT after a wake: code %0.2f ps from the noiseless one",
                      (centre_noisy - centre_quiet) * 1e12));
    if (state != TRACK) return;

    // Loss of lock on a 2 % drift, then relock
    drift = -0.02;
    wait_leave(TRACK, LOSS_LIMIT, waited);
    check(state == BAND && lost && !inj_en,
          $sformatf("loss of lock: 2 %% drift sets lost and goes to %s after %0d cycles", state_name(state),
                    waited));
    check_status("lost");
    cold_start("relock", 1'b0, drift);
    check(lost, "loss of lock: lost stays set through the relock");
    write_register(STATUS, 8'h10);
    wait_cycles(2);
    check_status("lost cleared");
    check(!lost && state == TRACK, "loss of lock: writing 1 to lost clears it");
    if (state != TRACK) return;
    rail_run("DAC rail");

    // Enable low clears the record of TRACK
    write_register(CONTROL, 8'h00);
    wait_cycles(2);
    check(state == STANDBY && !bias_en && !inj_en, "enable low: STANDBY with bias_en low");
    write_register(CONTROL, 8'h01);
    wait_leave(STANDBY, 4, waited);
    check(state == BAND && !inj_en, $sformatf("enable low: wake goes to %s", state_name(state)));
  endtask

  // Failure plan: cold start, stuck samplers to a range end, CAL_FAIL held
  // on the pump, chattering samplers to the timeout, wake to BAND.
  task automatic fail_plan();
    int waited;
    wait (rst_n === 1'b1);
    wait_cycles(1);
    cold_start("cold start", 1'b0, 0.0);
    if (state != TRACK) return;

    force u_model.sign1 = 1'b1;
    force u_model.sign2 = 1'b0;
    restart_calibration();
    wait_state(CAL_DT, 4, waited);
    wait_leave(CAL_DT, CAL_TIMEOUT + 100, waited);
    check(state == CAL_FAIL && cal_fail && !inj_en && cp_en && locked && dtc == 4'hf && dtf == 4'hf
          && waited < CAL_TIMEOUT,
          $sformatf("stuck samplers: %s after %0d cycles at code %0d,%0d, injection %0d, pump %0d",
                    state_name(state), waited, dtc, dtf, inj_en, cp_en));
    cal_fail_hold("stuck samplers");

    // A sampler that toggles every cycle never lets the vote reach 16
    chattering = 1'b1;
    force u_model.sign1 = chatter;
    restart_calibration();
    wait_state(CAL_DT, 4, waited);
    wait_leave(CAL_DT, CAL_TIMEOUT + 100, waited);
    check(state == CAL_FAIL && cal_fail && !inj_en && cp_en && waited >= CAL_TIMEOUT - 2
          && waited <= CAL_TIMEOUT + 2,
          $sformatf("chattering sampler: %s after %0d cycles (timeout %0d)", state_name(state), waited,
                    CAL_TIMEOUT));
    chattering = 1'b0;
    release u_model.sign1;
    release u_model.sign2;

    cal_fail_wake("CAL_FAIL then standby");
  endtask

  // Out-of-range plan: the line cannot reach a crossing, so the cold start
  // ends in CAL_FAIL at a range end with the crossing beyond it.
  task automatic range_plan();
    real error;
    wait (rst_n === 1'b1);
    wait_cycles(1);
    cold_start("delta-T out of range", 1'b1, 0.0);
    if (state != CAL_FAIL) return;
    error = pulse_error;
    check(cal_fail && ((dtc == 4'hf && dtf == 4'hf && error < 0.0) || (dtc == 4'h0 && dtf == 4'h0 && error > 0.0)),
          $sformatf("delta-T out of range: stopped at code %0d,%0d with the crossing %0.1f ps beyond it", dtc, dtf,
                    (error < 0.0 ? -error : error) * 1e12));
    cal_fail_hold("delta-T out of range");
    cal_fail_wake("delta-T out of range");
  endtask

  // Edge plan: calibration against the model's crossing over several noise
  // seeds, a wake on a window boundary, wakes with a frequency error and the
  // lock window's edges.
  task automatic edge_plan();
    int  start_code, first_code;
    real target;
    wait (rst_n === 1'b1);
    wait_cycles(1);
    cold_start("cold start", 1'b0, 0.0);
    if (state != TRACK) return;

    first_code = calibrated_code;
    target = centre_of(first_code / 16, first_code % 16) - TRING / 8.0;
    if (target < centre_of(0, 0)) target += TRING / 4.0;
    start_code = nearest_code(target);
    for (int seed = 1; seed <= CAL_SEEDS; seed++) begin
      seeded_calibration($sformatf("CAL_DT at %0.0f ps noise, seed %0d", CAL_NOISE_PS, seed), 1000 * SEED + seed,
                         start_code);
      if (state != TRACK) return;
    end

    boundary_wake("wake on a window boundary");
    if (state != TRACK) return;
    wake_relock($sformatf("wake %+0.2f %% fast", WAKE_ERROR * 100.0), WAKE_ERROR);
    if (state != TRACK) return;
    wake_relock($sformatf("wake %+0.2f %% back", WAKE_ERROR * 100.0), 1.0 / (1.0 + WAKE_ERROR) - 1.0);
    if (state != TRACK) return;

    window_edges("lock window");
  endtask

  // Skip plans: a skipped calibration enters TRACK with injection on and
  // leaves the calibrated flag low. The checkers accept it only where the
  // bench allows it, and must flag it where it does not.
  task automatic skip_plan(input bit allowed);
    int waited;
    logic [7:0] value;
    wait (rst_n === 1'b1);
    wait_cycles(4);
    @(negedge clk);
    reg_addr      = CONTROL;
    reg_wdata     = 8'h1d;
    reg_we        = 1'b1;
    restart_cycle = cycle;
    @(negedge clk);
    reg_we        = 1'b0;
    wait_state(TRACK, 32, waited);
    wait_cycles(4);
    read_register(DAC_READ_LOW, value);
    check(state == TRACK && inj_en && !u_model.u_logic.calibrated && value[7] === 1'b0,
          $sformatf("skip_cal: %s with injection %0d, calibrated %0d (DAC_READ_LOW 0x%h)", state_name(state), inj_en,
                    u_model.u_logic.calibrated, value));
    if (allowed)
      check(skip_bad == 0 && injection_bad == 0 && failures == 0,
            "skip_cal: allowed here, so neither the bench monitor nor the model's assertion objects");
    else begin
      check(skip_bad == 1 && injection_bad > 0,
            $sformatf("skip_cal: not allowed here, the bench monitor flags it (%0d skips, %0d cycles of injection)",
                      skip_bad, injection_bad));
      check(failures == 1, $sformatf("skip_cal: not allowed here, the model's assertion flags it (%0d)", failures));
      write_register(CONTROL, 8'h00);
      wait_cycles(2);
      skip_bad                = 0;
      injection_bad           = 0;
      model_failures_expected = failures;
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    string plan;
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("plan=%s", plan)) plan = "main";
    prefix = $sformatf("%s %0.0f MHz:", case_name, FREF * 1e-6);
    $display("INFO %s plan %s, seed %0d", prefix, plan, SEED);

    // Icarus compares strings in if, not in case
    if (plan == "main")
      main_plan();
    else if (plan == "fail")
      fail_plan();
    else if (plan == "range")
      range_plan();
    else if (plan == "edge")
      edge_plan();
    else if (plan == "skip_allowed" && ALLOW_SKIP_CAL)
      skip_plan(1'b1);
    else if (plan == "skip_refused" && !ALLOW_SKIP_CAL)
      skip_plan(1'b0);
    else
      check(1'b0, {"known plan ", plan});

    check(injection_bad == 0, $sformatf("injection only in TRACK after a passed CAL_DT (%0d cycles broke it)",
                                        injection_bad));
    check(wake_bad == 0, $sformatf("wake to TRACK only when TRACK was reached and CAL_FAIL is clear (%0d broke it)",
                                   wake_bad));
    check(skip_bad == 0, $sformatf("skipped calibration only where the bench allows it (%0d broke it)", skip_bad));
    check(flag_bad == 0, $sformatf("calibrated flag set by a passed CAL_DT alone (%0d cycles disagreed)", flag_bad));
    finish_run();
  end

  // Walk trace on +trace

  always @(cycle)
    if (trace && state == CAL_DT && cycle % 32 == 0)
      $display("TRACE cycle %0d code %0d,%0d centre %0.1f ps pulse error %0.2f ps fb lead %0.2f ps vp %0.4f V",
               cycle, dtc, dtf, centre_of(dtc, dtf) * 1e12, pulse_error * 1e12, fb_lead * 1e12, vp);

  // Cycle limit of the whole run
  always @(cycle)
    if (cycle >= RUN_LIMIT) begin
      $display("LIMIT %s run stopped by its %0d-cycle limit", prefix, RUN_LIMIT);
      check(1'b0, $sformatf("run ended by its %0d-cycle limit", RUN_LIMIT));
      finish_run();
    end

endmodule
