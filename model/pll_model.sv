// ============================================================================
// pll_model.sv  real-number model of the PLL around its logic
// ============================================================================
`timescale 1ns/1fs

module pll_model #(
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
  parameter logic [7:0] SETTLE_RESET    = 8'd6,
  parameter int         FINE_PER_COARSE = 12,
  parameter bit         ALLOW_SKIP_CAL  = SKIP_CAL_RESET
) (
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  input  real        ref_phase,
  input  real        drift,
  input  real        noise_scale,
  input  real        offset_scale,

  output logic       clk,
  output logic       fb,
  output logic       early,
  output logic       sign1,
  output logic       sign2,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [9:0] dac,
  output logic [3:0] dtc,
  output logic [3:0] dtf,
  output logic [1:0] pw,
  output logic       inj_en,
  output logic       cp_en,
  output logic       ring_en,
  output logic       div_en,
  output logic       bias_en,
  output logic       locked,
  output logic       lost,
  output logic       cal_fail,
  output logic       inverted,
  output logic [2:0] state,

  output int         cycle,
  output real        source_edge,
  output real        phase,
  output real        pulse_error,
  output real        fb_lead,
  output real        vp,
  output real        vi,
  output real        ring_hz,
  output int         failures
);

  `include "model_params.svh"

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PI          = 3.14159265358979;
  localparam real TREF        = 1.0 / FREF;
  localparam real FIRST_EDGE  = TREF;
  localparam real NEVER       = 1.0e6;

  // Codes from the logic reach the analog blocks this long after the clk
  // edge, a flop and a driver, so that they never race the edge itself.
  localparam real LOGIC_DELAY = 10e-12;

  localparam real TAU_PUMP    = CP_RP * CP_CP;
  localparam real TAU_DAC     = 1.0 / (2.0 * PI * DAC_POLE_HZ);
  localparam real I_UP        = CP_ICP * (1.0 + CP_MISMATCH / 2.0);
  localparam real I_DOWN      = CP_ICP * (1.0 - CP_MISMATCH / 2.0);
  localparam int  HALF_DIVIDE = NDIV / 2;
  localparam real DIVIDE_RATIO = NDIV;

  // rising p2-n2 crossing within a ring cycle
  localparam real STAGE2_RISE = STAGE2_HIGH_AT_RISE ? 0.75 : 0.25;

  localparam logic [2:0] BAND     = 3'd0;
  localparam logic [2:0] ACQUIRE  = 3'd1;
  localparam logic [2:0] CAL_DT   = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  // ==========================================================================
  // Control logic
  // ==========================================================================

  logic [31:0] dac_top, dac_fine, dac_dump, dac_tap;
  logic        calibrated;

  pll_logic #(
    .BAND_RESET      (BAND_RESET),
    .DAC_RESET       (DAC_RESET),
    .DAC_FRACTION_RESET (DAC_FRACTION_RESET),
    .DTC_RESET       (DTC_RESET),
    .DTF_RESET       (DTF_RESET),
    .PW_RESET        (PW_RESET),
    .WARM_RESET      (WARM_RESET),
    .SKIP_CAL_RESET  (SKIP_CAL_RESET),
    .SETTLE_RESET    (SETTLE_RESET),
    .FINE_PER_COARSE (FINE_PER_COARSE)
  ) u_logic (
    .clk       (clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .early     (early),
    .sign1     (sign1),
    .sign2     (sign2),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .dac       (dac),
    .dac_top   (dac_top),
    .dac_fine  (dac_fine),
    .dac_dump  (dac_dump),
    .dac_tap   (dac_tap),
    .dtc       (dtc),
    .dtf       (dtf),
    .pw        (pw),
    .inj_en    (inj_en),
    .cp_en     (cp_en),
    .ring_en   (ring_en),
    .div_en    (div_en),
    .bias_en   (bias_en),
    .locked    (locked),
    .lost      (lost),
    .cal_fail  (cal_fail),
    .inverted  (inverted),
    .calibrated (calibrated),
    .state     (state)
  );

  // ==========================================================================
  // Ring frequency table
  // ==========================================================================

  // Each band takes the code curve of the nearest operating point, scaled to
  // the band's frequency at mid code. The operating bands are anchored so
  // that the fitted null code gives exactly NDIV x fref.

  int  band_point [0:31];
  real band_scale [0:31];
  real point_kvp  [0:OPERATING-1];
  real share      [0:3];

  // The DAC table is searched from the segment used last, because the code
  // moves by a fraction of an LSB between calls.
  int  dac_segment = 0;

  function automatic real dac_vi(input real code);
    int i;
    i = dac_segment;
    while (i > 0 && code < DAC_CODE[i]) i--;
    while (i < DAC_POINTS - 2 && code > DAC_CODE[i + 1]) i++;
    dac_segment = i;
    return DAC_VI[i] + (DAC_VI[i + 1] - DAC_VI[i]) * (code - DAC_CODE[i]) / (DAC_CODE[i + 1] - DAC_CODE[i]);
  endfunction

  // Ring frequency against vi, straight lines between the fitted points and
  // the end lines carried on beyond them
  function automatic real level_hz(input int point, input real level);
    int  base, i;
    real direction, slope;
    base      = point * OPERATING_POINTS;
    direction = OPERATING_VI[base + OPERATING_POINTS - 1] > OPERATING_VI[base] ? 1.0 : -1.0;
    i         = 0;
    while (i < OPERATING_POINTS - 2 && (level - OPERATING_VI[base + i + 1]) * direction > 0.0) i++;
    slope = (OPERATING_HZ[base + i + 1] - OPERATING_HZ[base + i])
          / (OPERATING_VI[base + i + 1] - OPERATING_VI[base + i]);
    return OPERATING_HZ[base + i] + slope * (level - OPERATING_VI[base + i]);
  endfunction

  // The curve over code is tabulated at every whole code, because reading
  // the DAC table and then the vi curve on every call slowed the model by a
  // third. Between whole codes both tables are straight lines.
  localparam int CODES = 1024;
  localparam real LAST_CODE = CODES - 1;
  real code_curve [0:OPERATING*CODES-1];
  real code_point [0:CODES-1];

  function automatic real curve_hz(input int point, input real code);
    int  i;
    real low;
    i   = code <= 0.0 ? 0 : code >= CODES - 1 ? CODES - 2 : $rtoi(code);
    low = code_curve[point * CODES + i];
    return low + (code_curve[point * CODES + i + 1] - low) * (code - i);
  endfunction

  // The event loop writes the same lookup out in place, because a function
  // call costs Icarus more than the lookup itself. It needs curve_index and
  // curve_low in scope.
  `define CURVE_HZ(hz, code) \
    if (code <= 0.0) \
      curve_index[0] = 0; \
    else if (code >= LAST_CODE) \
      curve_index[0] = CODES - 2; \
    else if (!(code_point[curve_index[0]] <= code && code < code_point[curve_index[0] + 1])) \
      curve_index[0] = $rtoi(code); \
    curve_low[0] = code_curve[point_now[0] * CODES + curve_index[0]]; \
    hz = curve_low[0] + (code_curve[point_now[0] * CODES + curve_index[0] + 1] - curve_low[0]) \
       * (code - code_point[curve_index[0]]);

  function automatic real free_running_hz(input int band_code, input real code);
    return band_scale[band_code] * curve_hz(band_point[band_code], code);
  endfunction

  task automatic build_tables();
    int point, distance;
    for (int k = 0; k < CODES; k++)
      code_point[k] = k;
    for (int p = 0; p < OPERATING; p++)
      for (int k = 0; k < CODES; k++)
        code_curve[p * CODES + k] = level_hz(p, dac_vi(k));
    for (int p = 0; p < OPERATING; p++)
      point_kvp[p] = OPERATING_KVP[p] / curve_hz(p, 512.0);
    for (int b = 0; b < 32; b++) begin
      point    = 0;
      distance = 32;
      for (int p = 0; p < OPERATING; p++)
        if ((OPERATING_BAND[p] > b ? OPERATING_BAND[p] - b : b - OPERATING_BAND[p]) < distance) begin
          point    = p;
          distance = OPERATING_BAND[p] > b ? OPERATING_BAND[p] - b : b - OPERATING_BAND[p];
        end
      band_point[b] = point;
      if (distance == 0)
        band_scale[b] = NDIV * OPERATING_FREF[point] / curve_hz(point, OPERATING_CODE_NULL[point]);
      else
        band_scale[b] = BAND_HZ[b] / curve_hz(point, 512.0);
    end

    // Injection share of the other widths, as one pulse of the fitted width
    // acting for a longer or shorter time
    for (int k = 0; k < 4; k++)
      share[k] = 1.0 - $pow(1.0 - INJ_SHARE, PULSER_WIDTH[k] / PULSER_WIDTH[PW_CODE]);
  endtask

  // ==========================================================================
  // Analog state
  // ==========================================================================

  // The state that every event reads is held in one-word arrays, because
  // Icarus reads a plain real or int variable through its VPI layer, which
  // takes about twice as long as reading an array word.
  real                now [1];              // model time, s
  real                theta [1];            // ring phase in cycles, rising p1-n1 crossings at integers
  real                code_seen [1];        // DAC code through the output pole
  real                code_target [1];
  real                pump [1];             // pump current into vp
  logic               running [1];
  int                 band_now;
  real                frequency_scale [1];
  real                kvp_relative [1];
  logic signed [31:0] point_now [1];
  real                f_now [1];

  // vp relaxes to vmid through Rp while the pump drives Cp
  function automatic real vp_at(input real dt);
    real settled;
    settled = CP_VMID + pump[0] * CP_RP;
    return settled + (vp - settled) * $exp(-dt / TAU_PUMP);
  endfunction

  function automatic real code_at(input real dt);
    return code_target[0] + (code_seen[0] - code_target[0]) * $exp(-dt / TAU_DAC);
  endfunction

  function automatic real frequency_at(input real dt);
    if (!running[0])
      return 0.0;
    return frequency_scale[0] * curve_hz(point_now[0], code_at(dt))
         * (1.0 + kvp_relative[0] * (vp_at(dt) - CP_VMID)) * (1.0 + drift);
  endfunction

  function automatic real frequency_now();
    if (!running[0])
      return 0.0;
    return frequency_scale[0] * curve_hz(point_now[0], code_seen[0])
         * (1.0 + kvp_relative[0] * (vp - CP_VMID)) * (1.0 + drift);
  endfunction

  // ==========================================================================
  // Phase against the reference grid
  // ==========================================================================

  real cycle_start [1];
  real phase_sum [1];
  real phase_count [1];      // whole crossings, a real to spare a conversion
  real pulse_error_now [1];

  // ==========================================================================
  // Assertions
  // ==========================================================================

  logic [2:0] state_before;
  logic       track_seen;
  logic       fail_seen;
  logic       restart_next;
  logic       restart_now;
  logic       reset_seen;
  logic       skip_seen;

  task automatic fail(input string message);
    failures += 1;
    $error("pll_model: %s at %0.3f ns", message, now[0] * 1e9);
  endtask

  always @(negedge rst_n) reset_seen = 1'b1;

  task automatic check_codes();
    if ((^{band, dac, dtc, dtf, pw, state, inj_en, cp_en, ring_en, div_en}) === 1'bx) begin
      fail("unknown code or enable from the logic");
      return;
    end
    if (state > CAL_FAIL)
      fail($sformatf("state code %0d out of range", state));

    // State order
    if (reset_seen || !rst_n) begin
      track_seen = 1'b0;
      fail_seen  = 1'b0;
      reset_seen = 1'b0;
      skip_seen  = 1'b0;
    end else if (state != state_before) begin
      case (state)
        BAND:     if (state_before == STANDBY && track_seen && !fail_seen && !restart_now)
                    fail("wake went to BAND although TRACK was reached and CAL_FAIL is clear");
        ACQUIRE:  if (state_before != BAND)
                    fail($sformatf("ACQUIRE entered from state %0d", state_before));
        CAL_DT:   if (state_before != ACQUIRE && !restart_now)
                    fail($sformatf("CAL_DT entered from state %0d", state_before));
        TRACK:    if (!(state_before == CAL_DT || (state_before == STANDBY && track_seen && !fail_seen)))
                    fail($sformatf("TRACK entered from state %0d without a passed calibration", state_before));
                  else if (state_before == CAL_DT && skip_seen && !ALLOW_SKIP_CAL)
                    fail("TRACK entered through a skipped calibration that this bench did not allow");
        CAL_FAIL: if (state_before != CAL_DT)
                    fail($sformatf("CAL_FAIL entered from state %0d", state_before));
        default: ;
      endcase
      if (state_before == STANDBY && state != TRACK && state != BAND)
        fail($sformatf("wake into state %0d", state));
      if (state == BAND || state == CAL_DT) begin
        track_seen = 1'b0;
        fail_seen  = 1'b0;
        skip_seen  = 1'b0;
      end
      if (state == TRACK)    track_seen = 1'b1;
      if (state == CAL_FAIL) fail_seen  = 1'b1;
    end
    if (!bias_en)
      track_seen = 1'b0;
    if (state == CAL_DT && u_logic.skip_cal === 1'b1)
      skip_seen = 1'b1;
    state_before = state;

    // Injection only after a passed calibration
    if (inj_en && (state == STANDBY || !track_seen || fail_seen))
      fail($sformatf("injection enabled in state %0d (TRACK reached %0d, CAL_FAIL %0d)",
                     state, track_seen, fail_seen));
  endtask

  // ==========================================================================
  // Event loop
  // ==========================================================================

  // Each event is handled at its exact real time. The loop integrates the
  // analog state up to it, then waits for simulation time to catch up, so
  // the logic sees its edges in order while the analog figures keep full
  // precision.

  real                t_source [1], t_ref [1], t_codes [1], t_decide [1], t_centre [1], t_reset [1], t_fb [1];
  real                up_time [1], down_time [1];
  logic               up_state [1], down_state [1];
  logic               divider_on [1];
  real                fb_high;
  real                divider_next [1];
  logic signed [31:0] source_index [1];
  real                noise_now [1];
  real                sampler_offset [0:1];
  int                 noise_seed, offset_seed, walk_seed;

  // Free-running phase walk of the ring, CROSSING_SIGMA rms a reference
  // cycle at a scale of 1. A testbench sets the scale by hierarchical
  // reference, which leaves the ports as they are.
  real  walk_scale = 0.0;
  logic pump_on [1];
  bit   inject_on;

  // unit gaussian draws from the fixed seeds
  function automatic real walk_draw();
    return $dist_normal(walk_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real offset_draw();
    return $dist_normal(offset_seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic start_state();
    real f0, aligned;
    now[0]         = 0.0;
    pump[0]        = 0.0;
    pump_on[0]     = WARM_RESET;  // cp_en while the logic is in reset
    vp          = CP_VMID;
    code_target[0] = DAC_RESET + DAC_FRACTION_RESET / 4096.0;
    code_seen[0]   = code_target[0];
    band_now    = BAND_RESET;
    point_now[0]       = band_point[band_now];
    frequency_scale[0] = band_scale[band_now];
    kvp_relative[0]    = point_kvp[point_now[0]];
    running[0]     = 1'b1;
    divider_on[0]  = 1'b1;
    if (START_LOCKED) begin
      // first fb rise START_LEAD ahead of the first ref edge
      f0           = frequency_at(0.0);
      aligned      = f0 * (FIRST_EDGE + ref_phase + REFBUF_DELAY - START_LEAD - DIVIDER_DELAY);
      divider_next[0] = $ceil(aligned);
      theta[0]        = divider_next[0] - aligned;
    end else begin
      theta[0]        = WAKE_PHASE;
      divider_next[0] = HALF_DIVIDE;
    end
  endtask

  // Falling edges carry no timing, so they are left to their own processes
  always @(posedge clk) #(TREF / 2.0 * 1.0e9) clk = 1'b0;
  always @(posedge fb)  #(fb_high * 1.0e9) fb = 1'b0;

  initial begin
    real                t_next [1], t_boundary [1], error [1], shifted [1], elapsed [1];
    real                dt [1], dt_before [1], settled [1], pump_decay [1], code [1], hz [1], gain [1], rate [1];
    real                theta_end [1], first [1], crossings [1], span [1], shift [1];
    real                vp_level [1], drift_factor [1], settled_gap [1], vp_gap [1], code_gap [1];
    logic signed [31:0] curve_index [1];
    real                curve_low [1];
    int                 shift_index;
    build_tables();
    curve_index[0] = 0;

    failures     = 0;
    cycle        = -1;
    source_edge  = 0.0;
    phase        = 0.0;
    pulse_error  = 0.0;
    fb_lead      = 0.0;
    clk          = 1'b0;
    fb           = 1'b0;
    early        = 1'b0;
    sign1        = 1'b0;
    sign2        = 1'b0;
    up_state[0]     = 1'b0;
    down_state[0]   = 1'b0;
    state_before = WARM_RESET ? CAL_DT : BAND;
    track_seen   = 1'b0;
    fail_seen    = 1'b0;
    restart_next = 1'b0;
    restart_now  = 1'b0;
    reset_seen   = 1'b0;
    skip_seen    = 1'b0;
    noise_seed   = SEED;
    offset_seed  = SEED + 7919;
    walk_seed    = SEED + 104729;
    noise_now[0]    = 0.0;
    for (int i = 0; i < 2; i++)
      sampler_offset[i] = OFFSET_SIGMA * offset_draw();

    // The XOR meaning is a constant of the logic, so a ring turning the
    // other way must stop the run rather than be matched by the model.
    if (u_logic.FTL_POLARITY != !STAGE2_HIGH_AT_RISE)
      fail($sformatf("fitted stage2_high_at_rise %0d disagrees with the logic's FTL_POLARITY %0d",
                     STAGE2_HIGH_AT_RISE, u_logic.FTL_POLARITY));

    start_state();
    vi          = dac_vi(code_seen[0]);
    ring_hz     = frequency_at(0.0);
    source_index[0] = 0;
    cycle_start[0] = 0.0;
    phase_sum[0]   = 0.0;
    phase_count[0] = 0.0;
    pulse_error_now[0] = 0.0;
    t_source[0]    = FIRST_EDGE + ref_phase;
    t_ref[0]       = NEVER;
    t_codes[0]     = NEVER;
    t_decide[0]    = NEVER;
    t_centre[0]    = NEVER;
    t_reset[0]     = NEVER;
    t_fb[0]        = NEVER;
    f_now[0]       = frequency_now();

    vp_level[0] = vp;
    forever begin
      drift_factor[0] = 1.0 + drift;

      // Next event
      t_next[0] = t_source[0];
      if (t_ref[0]    < t_next[0]) t_next[0] = t_ref[0];
      if (t_codes[0]  < t_next[0]) t_next[0] = t_codes[0];
      if (t_decide[0] < t_next[0]) t_next[0] = t_decide[0];
      if (t_centre[0] < t_next[0]) t_next[0] = t_centre[0];
      if (t_reset[0]  < t_next[0]) t_next[0] = t_reset[0];
      if (t_fb[0]     < t_next[0]) t_next[0] = t_fb[0];

      // Terms that stay fixed until the event
      settled[0]     = CP_VMID + pump[0] * CP_RP;
      settled_gap[0] = settled[0] - CP_VMID;
      vp_gap[0]      = vp_level[0] - settled[0];
      code_gap[0]    = code_seen[0] - code_target[0];

      // Divider boundary by Newton steps from the present frequency. A step
      // that returns its own input would return it again, so the steps stop
      // there.
      t_boundary[0] = NEVER;
      if (running[0] && divider_on[0] && t_fb[0] == NEVER && f_now[0] > 0.0) begin
        dt[0] = (divider_next[0] - theta[0]) / f_now[0];
        if (dt[0] <= 0.0)
          t_boundary[0] = now[0];
        else if (now[0] + 0.9 * dt[0] <= t_next[0]) begin
          for (int step = 0; step < 4; step++) begin
            dt_before[0]  = dt[0];
            pump_decay[0] = $exp(-dt[0] / TAU_PUMP);
            code[0] = code_target[0] + code_gap[0] * $exp(-(dt[0] / 2.0) / TAU_DAC);
            `CURVE_HZ(hz[0], code[0])
            gain[0] = frequency_scale[0] * hz[0] * (dt[0] + kvp_relative[0] * (settled_gap[0] * dt[0]
                    + vp_gap[0] * TAU_PUMP * (1.0 - pump_decay[0]))) * drift_factor[0];
            code[0] = code_target[0] + code_gap[0] * $exp(-dt[0] / TAU_DAC);
            `CURVE_HZ(hz[0], code[0])
            rate[0] = frequency_scale[0] * hz[0] * (1.0 + kvp_relative[0] * (settled[0] + vp_gap[0] * pump_decay[0]
                    - CP_VMID)) * drift_factor[0];
            dt[0] = dt[0] - (theta[0] + gain[0] - divider_next[0]) / rate[0];
            if (dt[0] == dt_before[0])
              step = 4;
          end
          if (now[0] + dt[0] <= t_next[0])
            t_boundary[0] = now[0] + dt[0];
        end
      end
      if (t_boundary[0] < t_next[0])
        t_next[0] = t_boundary[0];

      // Analog state up to the event. The phase takes the vp term exactly
      // and the slow DAC code at the step's midpoint.
      dt[0] = t_next[0] - now[0];
      if (dt[0] > 0.0) begin
        pump_decay[0] = $exp(-dt[0] / TAU_PUMP);
        theta_end[0]  = theta[0];
        if (running[0]) begin
          code[0] = code_target[0] + code_gap[0] * $exp(-(dt[0] / 2.0) / TAU_DAC);
          `CURVE_HZ(hz[0], code[0])
          theta_end[0] = theta[0] + frequency_scale[0] * hz[0] * (dt[0] + kvp_relative[0] * (settled_gap[0] * dt[0]
                       + vp_gap[0] * TAU_PUMP * (1.0 - pump_decay[0]))) * drift_factor[0];
        end

        // Rising p2-n2 crossings, placed by linear interpolation within the
        // step. Their sum against the grid is taken in closed form.
        first[0] = $floor(theta[0] - STAGE2_RISE) + 1.0 + STAGE2_RISE;
        if (first[0] <= theta_end[0]) begin
          span[0]         = theta_end[0] - theta[0];
          crossings[0]    = $floor(theta_end[0] - first[0]) + 1.0;
          phase_sum[0]   += crossings[0] * (now[0] + dt[0] * (first[0] - theta[0]) / span[0])
                          + dt[0] / span[0] * crossings[0] * (crossings[0] - 1.0) / 2.0
                          - crossings[0] * (cycle_start[0] + phase_count[0] * TREF / DIVIDE_RATIO)
                          - TREF / DIVIDE_RATIO * crossings[0] * (crossings[0] - 1.0) / 2.0;
          phase_count[0] += crossings[0];
        end

        vp_level[0]  = settled[0] + vp_gap[0] * pump_decay[0];
        code_seen[0] = code_target[0] + code_gap[0] * $exp(-dt[0] / TAU_DAC);
        theta[0]     = theta_end[0];
        now[0]       = t_next[0];
        if (vp_level[0] < 0.0) vp_level[0] = 0.0;
        if (vp_level[0] > VDD) vp_level[0] = VDD;
        vp = vp_level[0];
      end
      f_now[0] = 0.0;
      if (running[0]) begin
        `CURVE_HZ(hz[0], code_seen[0])
        f_now[0] = frequency_scale[0] * hz[0] * (1.0 + kvp_relative[0] * (vp_level[0] - CP_VMID)) * drift_factor[0];
      end
      elapsed[0] = $realtime;
      if (t_next[0] * 1.0e9 > elapsed[0])
        #(t_next[0] * 1.0e9 - elapsed[0]);

      // Divider. Only the rising edge is timed from the ring phase, because
      // the PFD and the count use no other.
      if (t_boundary[0] == now[0]) begin
        t_fb[0] = now[0] + DIVIDER_DELAY + CROSSING_SIGMA * noise_scale * ($dist_normal(noise_seed, 0, 1000000) / 1.0e6);
        if (t_fb[0] < now[0])
          t_fb[0] = now[0];
        divider_next[0] += DIVIDE_RATIO;
      end
      if (t_fb[0] == now[0]) begin
        t_fb[0]    = NEVER;
        fb_high = HALF_DIVIDE / f_now[0];
        fb      = 1'b1;
        early   = up_state[0];
        if (!down_state[0]) begin
          down_state[0] = 1'b1;
          down_time[0]  = now[0];
          if (up_state[0])
            t_reset[0] = now[0] + PFD_RESET;
        end
        pump[0] = pump_on[0] ? (down_state[0] ? I_DOWN : 0.0) - (up_state[0] ? I_UP : 0.0) : 0.0;
      end

      // PFD reset
      if (t_reset[0] == now[0]) begin
        t_reset[0]    = NEVER;
        fb_lead    = up_time[0] - down_time[0];
        up_state[0]   = 1'b0;
        down_state[0] = 1'b0;
        pump[0] = pump_on[0] ? (down_state[0] ? I_DOWN : 0.0) - (up_state[0] ? I_UP : 0.0) : 0.0;
      end

      // Reference source edge, and the figures of the cycle it closes
      if (t_source[0] == now[0]) begin
        if (source_index[0] > 0) begin
          phase       = phase_count[0] > 0.0 ? phase_sum[0] / phase_count[0] : 0.0;
          pulse_error = pulse_error_now[0];
          source_edge = cycle_start[0];
          cycle       = source_index[0] - 1;
        end
        while (dac_segment > 0 && code_seen[0] < DAC_CODE[dac_segment]) dac_segment--;
        while (dac_segment < DAC_POINTS - 2 && code_seen[0] > DAC_CODE[dac_segment + 1]) dac_segment++;
        vi           = DAC_VI[dac_segment] + (DAC_VI[dac_segment + 1] - DAC_VI[dac_segment])
                     * (code_seen[0] - DAC_CODE[dac_segment]) / (DAC_CODE[dac_segment + 1] - DAC_CODE[dac_segment]);
        ring_hz      = f_now[0];
        cycle_start[0]  = now[0];
        phase_sum[0]    = 0.0;
        phase_count[0]  = 0.0;
        source_index[0] += 1;
        t_source[0]     = NEVER;
        t_ref[0]        = now[0] + REFBUF_DELAY;
        noise_now[0]    = CROSSING_SIGMA * noise_scale * ($dist_normal(noise_seed, 0, 1000000) / 1.0e6);
        if (running[0] && walk_scale != 0.0)
          theta[0] += f_now[0] * CROSSING_SIGMA * walk_scale * walk_draw();
      end

      // Buffered reference: logic clock and PFD. The next source edge is
      // placed here, so a phase written when cycle changes moves that edge.
      if (t_ref[0] == now[0]) begin
        t_ref[0]        = NEVER;
        t_source[0]     = FIRST_EDGE + source_index[0] * TREF + ref_phase;
        if (t_source[0] < now[0] + TREF / 2.0)
          t_source[0] = now[0] + TREF / 2.0;
        t_codes[0]      = now[0] + LOGIC_DELAY;
        restart_now  = restart_next;
        restart_next = reg_we === 1'b1 && reg_addr === 4'h0 && reg_wdata[4] === 1'b1;
        clk          = 1'b1;
        if (!up_state[0]) begin
          up_state[0] = 1'b1;
          up_time[0]  = now[0];
          if (down_state[0])
            t_reset[0] = now[0] + PFD_RESET;
        end
        pump[0] = pump_on[0] ? (down_state[0] ? I_DOWN : 0.0) - (up_state[0] ? I_UP : 0.0) : 0.0;
      end

      // Codes of this cycle, and the pulse they place
      if (t_codes[0] == now[0]) begin
        t_codes[0] = NEVER;
        if (band !== band_now && (^band) !== 1'bx) begin
          band_now           = band;
          point_now[0]       = band_point[band_now];
          frequency_scale[0] = band_scale[band_now];
          kvp_relative[0]    = point_kvp[point_now[0]];
        end
        if ((^dac) !== 1'bx)
          code_target[0] = dac;
        pump_on[0] = cp_en === 1'b1;
        pump[0]    = pump_on[0] ? (down_state[0] ? I_DOWN : 0.0) - (up_state[0] ? I_UP : 0.0) : 0.0;

        // Standby stops the ring in a fixed state and resets the divider. The
        // state is WAKE_PHASE cycles past a rising p1-n1 crossing (a quarter
        // cycle holds p1 high and n1 low), and the ring restarts from it.
        if (ring_en !== 1'b1 && running[0]) begin
          running[0] = 1'b0;
          theta[0]   = $ceil(theta[0]) + WAKE_PHASE;
        end else if (ring_en === 1'b1 && !running[0])
          running[0] = 1'b1;
        if (div_en !== 1'b1 && divider_on[0]) begin
          divider_on[0] = 1'b0;
          fb            = 1'b0;
          t_fb[0]       = NEVER;
        end else if (div_en === 1'b1 && !divider_on[0]) begin
          divider_on[0]   = 1'b1;
          divider_next[0] = $floor(theta[0]) + HALF_DIVIDE;
        end

        check_codes();
        inject_on = inj_en === 1'b1;
        t_centre[0]  = cycle_start[0] + DTLINE_CENTRE0 + DTLINE_COARSE[dtc] + DTLINE_FINE[dtf]
                  + (PULSER_WIDTH[pw] - PULSER_WIDTH[PW_CODE]) / 2.0;
        t_decide[0]  = t_centre[0] + DECISION_MINUS_CENTRE;
        if (t_decide[0] < now[0]) t_decide[0] = now[0];
        if (t_centre[0] < now[0]) t_centre[0] = now[0];
      end

      // Samplers
      if (t_decide[0] == now[0]) begin
        t_decide[0] = NEVER;
        shifted[0]  = theta[0] + f_now[0] * (sampler_offset[0] * offset_scale + noise_now[0]);
        sign1    = shifted[0] - $floor(shifted[0]) < 0.5;
        shifted[0]  = theta[0] + f_now[0] * (sampler_offset[1] * offset_scale + noise_now[0]);
        shifted[0]  = shifted[0] - $floor(shifted[0]);
        sign2    = STAGE2_HIGH_AT_RISE ? (shifted[0] < 0.25 || shifted[0] > 0.75)
                                       : (shifted[0] > 0.25 && shifted[0] < 0.75);
      end

      // Injection toward the nearest p1-n1 crossing
      if (t_centre[0] == now[0]) begin
        t_centre[0] = NEVER;
        error[0]    = theta[0] - $floor(2.0 * theta[0] + 0.5) / 2.0;
        pulse_error_now[0] = f_now[0] > 0.0 ? error[0] / f_now[0] : 0.0;
        if (inject_on && running[0]) begin
          if (state != TRACK)
            fail($sformatf("pulse injected in state %0d", state));

          // Shift that one pulse of the fitted width leaves, held at the end
          // values outside the fitted errors
          if (pulse_error_now[0] <= INJ_CURVE_ERROR[0])
            shift[0] = INJ_CURVE_SHIFT[0];
          else if (pulse_error_now[0] >= INJ_CURVE_ERROR[INJ_CURVE_POINTS - 1])
            shift[0] = INJ_CURVE_SHIFT[INJ_CURVE_POINTS - 1];
          else begin
            shift_index = 0;
            while (pulse_error_now[0] > INJ_CURVE_ERROR[shift_index + 1]) shift_index++;
            shift[0] = INJ_CURVE_SHIFT[shift_index] + (INJ_CURVE_SHIFT[shift_index + 1] - INJ_CURVE_SHIFT[shift_index])
                     * (pulse_error_now[0] - INJ_CURVE_ERROR[shift_index])
                     / (INJ_CURVE_ERROR[shift_index + 1] - INJ_CURVE_ERROR[shift_index]);
          end
          theta[0] -= share[pw] / share[PW_CODE] * shift[0] * f_now[0];
        end
      end

    end
  end

`undef CURVE_HZ

endmodule
