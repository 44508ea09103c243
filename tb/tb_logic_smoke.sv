// ============================================================================
// tb_logic_smoke.sv  self-checking smoke test of the control logic
// ============================================================================
`timescale 1ns/1ps

// ============================================================================
// Behavioural ring, divider, PFD and samplers
// ============================================================================

module ring_model #(
  parameter real REF_PERIOD      = 4.0,
  parameter real CROSSING_OFFSET = 0.0,
  parameter real NOISE_PS        = 0.0,
  parameter real FIRST_RISE      = 2.0,
  parameter real ALPHA           = 0.05,
  parameter real BETA            = 0.4,
  parameter int  SEED            = 1,
  parameter bit  POLARITY        = 1'b0
) (
  input  logic       clk,
  input  logic [4:0] band,
  input  logic [9:0] dac,
  input  logic [3:0] dtc,
  input  logic [3:0] dtf,
  input  logic       inj_en,
  input  logic       cp_en,
  input  logic       ring_en,
  input  logic       div_en,
  output logic       fb,
  output logic       early,
  output logic       sign1,
  output logic       sign2
);

  real drift      = 0.0;
  real error      = 0.0;
  real last_ref   = 0.0;
  int  ref_edges  = 0;
  int  fb_edges   = 0;
  int  pair_shift = 0;
  bit  realign    = 1'b1;
  bit  started    = 1'b0;
  int  seed       = SEED;

  // Ring frequency in GHz, centred on the logic's band-search code
  function automatic real ring_frequency();
    return (2.8 + 0.13 * band + 0.0004 * (int'(dac) - 768)) * (1.0 + drift);
  endfunction

  // Delay line in ns
  function automatic real line_delay();
    return 0.016 * dtc + 0.0014 * dtf;
  endfunction

  // Crossing error against the pulse, wrapped to the nearest crossing
  bit crossing_odd;

  function automatic real crossing_error(input real offset);
    real half_period;
    real distance;
    real index;
    half_period = 0.5 / ring_frequency();
    distance    = error + CROSSING_OFFSET - line_delay() + offset;
    index       = $floor(distance / half_period + 0.5);
    crossing_odd = $rtoi(index) & 1;
    return distance - index * half_period;
  endfunction

  always @(posedge clk) begin
    last_ref  = $realtime;
    ref_edges = ref_edges + 1;
  end

  always @(posedge cp_en) realign = 1'b1;

  // Samplers
  always @(posedge clk) begin
    real jitter;
    real sampled;
    #0.3;
    jitter  = NOISE_PS * 0.001 * $dist_normal(seed, 0, 1000) / 1000.0;
    sampled = crossing_error(jitter);
    sign2   = crossing_odd;
    sign1   = (sampled > 0.0) ^ crossing_odd ^ POLARITY;
  end

  // Divider output and PFD early flop
  initial begin
    fb    = 1'b0;
    early = 1'b0;
    sign1 = 1'b0;
    sign2 = 1'b0;
  end

  always begin
    real period;
    real pump;
    if (!(ring_en && div_en)) begin
      fb      = 1'b0;
      realign = 1'b1;
      wait (ring_en && div_en);
      #(REF_PERIOD * 0.37);
    end
    if (!started) begin
      started = 1'b1;
      #(FIRST_RISE);
    end else begin
      period = 16.0 / ring_frequency();
      pump   = (error > REF_PERIOD / 2) ? REF_PERIOD / 2 : (error < -REF_PERIOD / 2) ? -REF_PERIOD / 2 : error;
      if (cp_en)  period = period - ALPHA * pump;
      if (inj_en) period = period - BETA * crossing_error(0.0);
      #(period / 2.0) fb = 1'b0;
      #(period / 2.0);
    end
    fb       = 1'b1;
    fb_edges = fb_edges + 1;
    if (realign) begin
      realign    = 1'b0;
      pair_shift = ref_edges - fb_edges;
      if ($realtime - last_ref > REF_PERIOD / 2) pair_shift = pair_shift + 1;
    end
    error = $realtime - (last_ref + (fb_edges + pair_shift - ref_edges) * REF_PERIOD);
    early = error + NOISE_PS * 0.001 * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
  end

endmodule

// ============================================================================
// Logic around one ring
// ============================================================================

module ring_case #(
  parameter real        REF_PERIOD      = 4.0,
  parameter real        CROSSING_OFFSET = 0.030,
  parameter real        NOISE_PS        = 2.0,
  parameter int         SEED            = 1,
  parameter logic [4:0] BAND_RESET      = 5'd16,
  parameter logic [9:0] DAC_RESET       = 10'd768,
  parameter logic [3:0] DTC_RESET       = 4'd8,
  parameter logic [3:0] DTF_RESET       = 4'd8,
  parameter bit         WARM_RESET      = 1'b0
) (
  input logic clk,
  input logic rst_n
);

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] ACQUIRE  = 3'd1;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  logic       fb, early, sign1, sign2;
  logic [3:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we    = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [9:0] dac;
  logic [31:0] dac_top, dac_fine, dac_dump, dac_tap;
  logic [3:0] dtc, dtf;
  logic [1:0] pw;
  logic       inj_en, cp_en, ring_en, div_en, bias_en;
  logic       locked, lost, cal_fail, inverted, calibrated;
  logic [2:0] state;
  logic [165:0] outputs;
  bit         injected = 1'b0;
  int         select_errors = 0;

  assign outputs = {reg_rdata, band, dac, dac_top, dac_fine, dac_dump, dac_tap, dtc, dtf, pw, inj_en, cp_en,
                    ring_en, div_en, bias_en, locked, lost, cal_fail, inverted, calibrated, state};

  ring_model #(
    .REF_PERIOD (REF_PERIOD), .CROSSING_OFFSET (CROSSING_OFFSET), .NOISE_PS (NOISE_PS),
    .FIRST_RISE (REF_PERIOD / 2 + 0.001), .SEED (SEED)
  ) u_ring (
    .clk (clk), .band (band), .dac (dac), .dtc (dtc), .dtf (dtf), .inj_en (inj_en), .cp_en (cp_en),
    .ring_en (ring_en), .div_en (div_en), .fb (fb), .early (early), .sign1 (sign1), .sign2 (sign2)
  );

  pll_logic #(
    .BAND_RESET (BAND_RESET), .DAC_RESET (DAC_RESET), .DTC_RESET (DTC_RESET), .DTF_RESET (DTF_RESET),
    .WARM_RESET (WARM_RESET)
  ) u_logic (
    .clk (clk), .rst_n (rst_n), .fb (fb), .early (early), .sign1 (sign1), .sign2 (sign2),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
    .band (band), .dac (dac), .dac_top (dac_top), .dac_fine (dac_fine), .dac_dump (dac_dump),
    .dac_tap (dac_tap), .dtc (dtc), .dtf (dtf), .pw (pw), .inj_en (inj_en), .cp_en (cp_en),
    .ring_en (ring_en), .div_en (div_en), .bias_en (bias_en), .locked (locked), .lost (lost),
    .cal_fail (cal_fail), .inverted (inverted), .calibrated (calibrated), .state (state)
  );

  always @(posedge clk) if (inj_en) injected = 1'b1;

  always @(negedge clk)
    if (rst_n && !tb_logic_smoke.selects_match(dac, dac_top, dac_fine, dac_dump, dac_tap)) select_errors++;

  // Register port
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_count(output int count);
    @(negedge clk);
    reg_addr = 4'he;
    #0.1 count = reg_rdata << 4;
    reg_addr = 4'hf;
    #0.1 count = count | reg_rdata[3:0];
  endtask

  task automatic cycles(input int number);
    repeat (number) @(negedge clk);
  endtask

  // Delay line in ns for the present code
  function automatic real line_delay();
    return 0.016 * dtc + 0.0014 * dtf;
  endfunction

  // ==========================================================================
  // Test sequences
  // ==========================================================================

  task automatic cold_start(input string name, input int expected_band);
    int count_cycles;
    logic [9:0] acquire_dac;
    count_cycles = 0;
    wait (rst_n);
    while (state != ACQUIRE && count_cycles < 20000) begin cycles(1); count_cycles++; end
    tb_logic_smoke.check(band == 5'(expected_band),
                         $sformatf("%s band search picks band %0d (got %0d)", name, expected_band, band));
    acquire_dac = dac;
    cycles(200);
    tb_logic_smoke.check(dac > acquire_dac + 10,
                         $sformatf("%s acquire raises dac for a slow ring (%0d to %0d)", name, acquire_dac, dac));
    while (state != TRACK && count_cycles < 40000) begin cycles(1); count_cycles++; end
    tb_logic_smoke.check(state == TRACK, $sformatf("%s reaches TRACK after %0d cycles", name, count_cycles));
    tb_logic_smoke.check(calibrated, $sformatf("%s passed calibration sets calibrated", name));
    cycles(4200);
    tb_logic_smoke.check(state == TRACK && locked && !lost && inj_en, $sformatf("%s holds TRACK", name));
    tb_logic_smoke.check(select_errors == 0,
                         $sformatf("%s DAC selects decode the code on %0d cycles", name, select_errors));
  endtask

  task automatic standby_wake(input string name);
    int count;
    logic [9:0] frozen;
    read_count(count);
    tb_logic_smoke.check(count >= 1022 && count <= 1026, $sformatf("%s register count %0d in TRACK", name, count));
    write_register(4'h0, 8'h03);
    cycles(3);
    tb_logic_smoke.check(state == STANDBY && !ring_en && !div_en && !inj_en && !cp_en,
                         $sformatf("%s standby stops ring, divider, pump and injection", name));
    frozen = dac;
    cycles(300);
    tb_logic_smoke.check(dac == frozen, $sformatf("%s codes frozen in standby", name));
    write_register(4'h0, 8'h01);
    cycles(3);
    tb_logic_smoke.check(state == TRACK && inj_en && ring_en, $sformatf("%s wake goes straight to TRACK", name));
    cycles(3000);
    tb_logic_smoke.check(state == TRACK && !lost, $sformatf("%s relocked after wake", name));
  endtask

  task automatic loss_of_lock(input string name);
    u_ring.drift = 0.01;
    cycles(2200);
    tb_logic_smoke.check(lost && state != TRACK && !inj_en, $sformatf("%s 1 %% step is lost lock", name));
    u_ring.drift = 0.0;
  endtask

  task automatic far_calibration(input string name);
    int  count_cycles;
    real miss;
    count_cycles = 0;
    wait (rst_n);
    while (state == CAL_DT && count_cycles < 5000) begin cycles(1); count_cycles++; end
    miss = line_delay() - (CROSSING_OFFSET + u_ring.error);
    $display("INFO %s left CAL_DT after %0d cycles at code %0d,%0d, %0.2f ps from the crossing",
             name, count_cycles, dtc, dtf, miss * 1000.0);
    tb_logic_smoke.check(state == TRACK, $sformatf("%s calibration ends in TRACK", name));
    tb_logic_smoke.check(miss < 0.0028 && miss > -0.0028, $sformatf("%s code within 2 fine steps of the crossing", name));
    cycles(3000);
    tb_logic_smoke.check(state == TRACK && !lost && inj_en, $sformatf("%s holds TRACK after calibration", name));
  endtask

  task automatic out_of_range(input string name);
    logic [9:0] start_dac;
    wait (rst_n);
    wait (state != CAL_DT);
    tb_logic_smoke.check(state == CAL_FAIL && cal_fail && !inj_en && cp_en,
                         $sformatf("%s CAL_FAIL with injection off and pump on", name));
    cycles(300);
    start_dac = dac;
    u_ring.drift = -0.0005;
    cycles(12000);
    $display("INFO %s dac %0d to %0d after a 0.05 %% slow drift", name, start_dac, dac);
    tb_logic_smoke.check(dac >= start_dac + 2, $sformatf("%s CAL_FAIL keeps tracking drift on the PFD", name));
    tb_logic_smoke.check(state == CAL_FAIL && !lost && locked, $sformatf("%s lock held in CAL_FAIL", name));
    tb_logic_smoke.check(!injected, $sformatf("%s injection never enabled", name));
    write_register(4'h0, 8'h03);
    cycles(3);
    write_register(4'h0, 8'h01);
    cycles(3);
    tb_logic_smoke.check(state == BAND && !inj_en, $sformatf("%s wake after CAL_FAIL goes to band search", name));
  endtask

endmodule

// ============================================================================
// Testbench
// ============================================================================

module tb_logic_smoke;

  int       passed   = 0;
  int       failed   = 0;
  bit [5:0] finished = '0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Icarus misreports $isunknown on wide concatenations, so a reduction is used
  function automatic bit unknown_in(input logic [1023:0] value);
    return (^value) === 1'bx;
  endfunction

  // DAC selects of a code: units below k to the top, unit k to tap j
  function automatic bit selects_match(input logic [9:0] code, input logic [31:0] top, input logic [31:0] fine,
                                       input logic [31:0] dump, input logic [31:0] tap);
    bit ok;
    ok = 1'b1;
    for (int unit = 0; unit < 32; unit++) begin
      ok &= top[unit]  === (unit < code[9:5]);
      ok &= fine[unit] === (unit == code[9:5]);
      ok &= dump[unit] === (unit > code[9:5]);
      ok &= tap[unit]  === (unit == code[4:0]);
    end
    return ok;
  endfunction

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  // ==========================================================================
  // Clocks and reset
  // ==========================================================================

  localparam real PERIOD_250 = 4.0;
  localparam real PERIOD_300 = 10.0 / 3.0;

  logic clk_250 = 1'b0;
  logic clk_300 = 1'b0;
  logic rst_n;

  always #(PERIOD_250 / 2) clk_250 = ~clk_250;
  always #(PERIOD_300 / 2) clk_300 = ~clk_300;

  // Assigned at time zero, not declared with a value, so the flops see a reset edge
  initial begin
    rst_n = 1'b0;
    #21.3 rst_n = 1'b1;
  end

  // ==========================================================================
  // Count probes at and 0.1 % off the reference
  // ==========================================================================

  logic [2:0]  probe_fb = '0;
  logic [2:0]  probe_valid;
  logic [11:0] probe_count [3];
  real         probe_period [3];

  initial begin
    probe_period[0] = PERIOD_250;
    probe_period[1] = PERIOD_250 / 1.001;
    probe_period[2] = PERIOD_250 / 0.999;
  end

  for (genvar i = 0; i < 3; i++) begin : probe
    initial begin
      #(0.77 + 0.41 * i);
      forever #(probe_period[i] / 2) probe_fb[i] = ~probe_fb[i];
    end

    fb_count u_probe (
      .clk      (clk_250),
      .rst_n    (rst_n),
      .fb       (probe_fb[i]),
      .fb_rst_n (rst_n),
      .restart  (1'b0),
      .valid    (probe_valid[i]),
      .count    (probe_count[i])
    );
  end

  initial begin
    bit exact, fast, slow;
    exact = 1; fast = 1; slow = 1;
    @(posedge probe_valid[0]);
    repeat (3) begin
      @(negedge clk_250);
      while (!probe_valid[0]) @(negedge clk_250);
      $display("INFO count windows %0d %0d %0d", probe_count[0], probe_count[1], probe_count[2]);
      exact &= probe_count[0] == 12'd1024;
      fast  &= probe_count[1] == 12'd1025;
      slow  &= probe_count[2] == 12'd1023;
    end
    check(exact, "count reads 1024 at lock");
    check(fast,  "count reads 1025 at 0.1 % fast");
    check(slow,  "count reads 1023 at 0.1 % slow");
    finished[5] = 1'b1;
  end

  // ==========================================================================
  // Cold starts at 250 and 300 MHz
  // ==========================================================================

  // Ring jitter with injection off is 4-8 ps rms at the PFD and samplers
  ring_case #(.REF_PERIOD (PERIOD_250), .NOISE_PS (5.0), .SEED (11)) u_cold_low  (.clk (clk_250), .rst_n (rst_n));
  ring_case #(.REF_PERIOD (PERIOD_300), .NOISE_PS (5.0), .SEED (12)) u_cold_high (.clk (clk_300), .rst_n (rst_n));

  initial begin
    fork
      u_cold_low.cold_start("cold 250 MHz:", 9);
      u_cold_high.cold_start("cold 300 MHz:", 15);
    join
    u_cold_low.standby_wake("cold 250 MHz:");
    u_cold_low.loss_of_lock("cold 250 MHz:");
    finished[0] = 1'b1;
  end

  // ==========================================================================
  // Calibration far from the crossing, and out of range
  // ==========================================================================

  // Code 8,8 is 139.2 ps and the crossing sits 60 ps later. Code 15,10 is
  // 254 ps and its crossing sits beyond the 261 ps top code.
  ring_case #(.CROSSING_OFFSET (0.1992), .NOISE_PS (2.0), .SEED (21), .BAND_RESET (5'd9), .DAC_RESET (10'd843),
              .WARM_RESET (1'b1)) u_far (.clk (clk_250), .rst_n (rst_n));
  ring_case #(.CROSSING_OFFSET (0.1992), .NOISE_PS (6.0), .SEED (22), .BAND_RESET (5'd9), .DAC_RESET (10'd843),
              .WARM_RESET (1'b1)) u_far_noisy (.clk (clk_250), .rst_n (rst_n));
  ring_case #(.CROSSING_OFFSET (0.274), .NOISE_PS (2.0), .SEED (31), .BAND_RESET (5'd9), .DAC_RESET (10'd843),
              .DTC_RESET (4'd15), .DTF_RESET (4'd10), .WARM_RESET (1'b1)) u_range (.clk (clk_250), .rst_n (rst_n));

  initial begin u_far.far_calibration("far, 2 ps noise:");        finished[1] = 1'b1; end
  initial begin u_far_noisy.far_calibration("far, 6 ps noise:");  finished[2] = 1'b1; end
  initial begin u_range.out_of_range("out of range:");            finished[3] = 1'b1; end

  // ==========================================================================
  // Warm start timeline and step directions, driven directly
  // ==========================================================================

  logic       direct_fb = 1'b0, direct_early = 1'b0, direct_sign1 = 1'b0, direct_sign2 = 1'b0;
  logic [3:0] direct_addr = '0;
  logic [7:0] direct_wdata = '0;
  logic       direct_we = 1'b0;
  logic [7:0] direct_rdata;
  logic [4:0] direct_band;
  logic [9:0] direct_dac;
  logic [31:0] direct_top, direct_fine, direct_dump, direct_tap;
  logic [3:0] direct_dtc, direct_dtf;
  logic [1:0] direct_pw;
  logic       direct_inj_en, direct_cp_en, direct_ring_en, direct_div_en, direct_bias_en;
  logic       direct_locked, direct_lost, direct_cal_fail, direct_inverted, direct_calibrated;
  logic [2:0] direct_state;
  logic [165:0] direct_outputs;

  assign direct_outputs = {direct_rdata, direct_band, direct_dac, direct_top, direct_fine, direct_dump, direct_tap,
                           direct_dtc, direct_dtf, direct_pw, direct_inj_en, direct_cp_en, direct_ring_en,
                           direct_div_en, direct_bias_en, direct_locked, direct_lost, direct_cal_fail,
                           direct_inverted, direct_calibrated, direct_state};

  always @(posedge clk_250) #1.0 direct_fb = 1'b1;
  always @(negedge clk_250) #1.0 direct_fb = 1'b0;

  pll_logic #(
    .BAND_RESET (5'd21), .DAC_RESET (10'd700), .DTC_RESET (4'd8), .DTF_RESET (4'd8), .PW_RESET (2'd2),
    .WARM_RESET (1'b1), .SKIP_CAL_RESET (1'b1), .SETTLE_RESET (8'd6)
  ) u_direct (
    .clk (clk_250), .rst_n (rst_n), .fb (direct_fb), .early (direct_early), .sign1 (direct_sign1),
    .sign2 (direct_sign2), .reg_addr (direct_addr), .reg_wdata (direct_wdata), .reg_we (direct_we),
    .reg_rdata (direct_rdata), .band (direct_band), .dac (direct_dac), .dac_top (direct_top),
    .dac_fine (direct_fine), .dac_dump (direct_dump), .dac_tap (direct_tap), .dtc (direct_dtc), .dtf (direct_dtf),
    .pw (direct_pw), .inj_en (direct_inj_en), .cp_en (direct_cp_en), .ring_en (direct_ring_en),
    .div_en (direct_div_en), .bias_en (direct_bias_en), .locked (direct_locked), .lost (direct_lost),
    .cal_fail (direct_cal_fail), .inverted (direct_inverted), .calibrated (direct_calibrated),
    .state (direct_state)
  );

  task automatic direct_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_250);
    direct_addr  = address;
    direct_wdata = data;
    direct_we    = 1'b1;
    @(negedge clk_250);
    direct_we    = 1'b0;
  endtask

  initial begin
    bit reset_ok, timeline_ok;
    int edge_count, rise_edge;
    logic [21:0] previous;

    // Reset values while reset is held
    #10;
    reset_ok = !unknown_in(direct_outputs) && direct_dac == 10'd700 && direct_band == 5'd21
               && direct_dtc == 4'd8 && direct_dtf == 4'd8 && direct_pw == 2'd2 && direct_cp_en
               && !direct_inj_en && direct_ring_en && direct_div_en && direct_state == CAL_DT;
    check(reset_ok, "warm start: outputs hold their reset values during reset");

    // Timeline from the reset release
    timeline_ok = 1'b1;
    rise_edge   = 0;
    edge_count  = 0;
    wait (rst_n);
    while (rise_edge == 0 && edge_count < 20) begin
      @(posedge clk_250);
      edge_count++;
      #0.1;
      if (direct_inj_en) rise_edge = edge_count;
      else timeline_ok &= direct_cp_en && direct_dac == 10'd700 && direct_state == CAL_DT;
    end
    $display("INFO warm start: inj_en rises on clk edge %0d after rst_n rises", rise_edge);
    check(timeline_ok && rise_edge == 8, "warm start: pump on, injection off, dac held for 6 cycles after release");
    check(direct_state == TRACK && !direct_cp_en && direct_dac == 10'd700, "warm start: TRACK with pump parked");
    check(!direct_calibrated, "warm start: a skipped calibration leaves calibrated low");

    // Late raises the code at 1/64 LSB a cycle
    @(negedge clk_250) begin direct_sign1 = 1'b1; direct_sign2 = 1'b0; end
    repeat (3) @(negedge clk_250);
    previous = u_direct.u_filter.accumulator;
    repeat (10) @(negedge clk_250);
    check(u_direct.u_filter.accumulator == previous + 22'd640, "track: late raises the integral by 1/64 LSB a cycle");
    @(negedge clk_250) direct_sign2 = 1'b1;
    repeat (3) @(negedge clk_250);
    previous = u_direct.u_filter.accumulator;
    repeat (10) @(negedge clk_250);
    check(u_direct.u_filter.accumulator == previous - 22'd640, "track: early lowers the integral by 1/64 LSB a cycle");

    // Forced calibration into the range end
    direct_sign2 = 1'b0;
    direct_write(4'h0, 8'h15);
    wait (direct_state == CAL_DT);
    wait (direct_state != CAL_DT);
    check(direct_state == CAL_FAIL && direct_cal_fail && direct_dtc == 4'hf && direct_dtf == 4'hf,
          "calibration: range end sets cal_fail");

    // Early steers the integral in CAL_FAIL at 1/4096 LSB a cycle
    @(negedge clk_250) direct_early = 1'b1;
    repeat (3) @(negedge clk_250);
    previous = u_direct.u_filter.accumulator;
    repeat (10) @(negedge clk_250);
    check(u_direct.u_filter.accumulator == previous + 22'd10, "cal_fail: early raises the integral by 1/4096 LSB a cycle");
    direct_early = 1'b0;
    repeat (3) @(negedge clk_250);
    previous = u_direct.u_filter.accumulator;
    repeat (10) @(negedge clk_250);
    check(u_direct.u_filter.accumulator == previous - 22'd10, "cal_fail: PFD late lowers the integral");
    finished[4] = 1'b1;
  end

  // ==========================================================================
  // Unknowns and finish
  // ==========================================================================

  bit unknown = 1'b0;

  always @(posedge clk_250)
    if (unknown_in({u_cold_low.outputs, u_cold_high.outputs, u_far.outputs, u_far_noisy.outputs,
                    u_range.outputs, direct_outputs, probe_count[0]})) begin
      unknown = 1'b1;
    end

  initial begin
    #1.0;
    check(!unknown_in({u_cold_low.outputs, u_far.outputs, u_range.outputs, direct_outputs}),
          "no unknown output in reset");
    fork
      wait (&finished);
      #400000;
    join_any
    for (int i = 0; i < 6; i++)
      if (!finished[i]) check(1'b0, $sformatf("sequence %0d finished within 400 us", i));
    check(!unknown, "no unknown output after reset");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
