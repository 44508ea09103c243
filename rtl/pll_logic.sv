// ============================================================================
// pll_logic.sv  control logic of the injection-locked ring PLL
// ============================================================================
`timescale 1ns/1ps

module pll_logic #(
  parameter logic [4:0]  BAND_RESET         = 5'd16,
  parameter logic [9:0]  DAC_RESET          = 10'd512,
  parameter logic [11:0] DAC_FRACTION_RESET = 12'd0,
  parameter logic [3:0]  DTC_RESET          = 4'd8,
  parameter logic [3:0]  DTF_RESET          = 4'd8,
  parameter logic [1:0]  PW_RESET           = 2'd1,
  parameter bit          WARM_RESET         = 1'b0,
  parameter bit          SKIP_CAL_RESET     = 1'b0,
  parameter logic [7:0]  SETTLE_RESET       = 8'd6,
  parameter bit          FTL_POLARITY       = 1'b0,
  parameter int          FINE_PER_COARSE    = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        early,
  input  logic        sign1,
  input  logic        sign2,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [4:0]  band,
  output logic [9:0]  dac,
  output logic [31:0] dac_top,
  output logic [31:0] dac_fine,
  output logic [31:0] dac_dump,
  output logic [31:0] dac_tap,
  output logic [3:0]  dtc,
  output logic [3:0]  dtf,
  output logic [1:0]  pw,
  output logic        inj_en,
  output logic        cp_en,
  output logic        ring_en,
  output logic        div_en,
  output logic        bias_en,
  output logic        locked,
  output logic        lost,
  output logic        cal_fail,
  output logic        inverted,
  output logic        calibrated,
  output logic [2:0]  state
);

  // The band search holds the DAC at three quarters of its range, where the
  // ring's convex code curve sits at half its frequency span. The vi loads
  // barely conduct over the lower half of the codes.
  localparam logic [9:0] BAND_CODE = 10'd768;

  // ==========================================================================
  // Reset and input synchronisers
  // ==========================================================================

  logic rst_sync_n;
  logic early_sync;
  logic sign1_sync;
  logic sign2_sync;
  logic late;

  reset_sync u_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  sync2 #(.WIDTH(3)) u_sign_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     ({early, sign1, sign2}),
    .q     ({early_sync, sign1_sync, sign2_sync})
  );

  assign late = sign1_sync ^ sign2_sync ^ FTL_POLARITY;

  // ==========================================================================
  // Divider count
  // ==========================================================================

  logic        count_restart;
  logic        count_valid;
  logic [11:0] count_value;

  fb_count #(.WINDOW(1024), .WIDTH(12)) u_count (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .fb       (fb),
    .fb_rst_n (rst_n),
    .restart  (count_restart),
    .valid    (count_valid),
    .count    (count_value)
  );

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic        enable, standby, warm, skip_cal, restart, lost_clear;
  logic        override_band, override_dac, override_delay;
  logic [4:0]  band_setting;
  logic [9:0]  dac_setting;
  logic [3:0]  coarse_setting, fine_setting;
  logic [3:0]  acquire_shift, track_shift;
  logic [7:0]  settle_cycles;
  logic        track_reached;

  regs #(
    .BAND_RESET     (BAND_RESET),
    .DAC_RESET      (DAC_RESET),
    .DTC_RESET      (DTC_RESET),
    .DTF_RESET      (DTF_RESET),
    .PW_RESET       (PW_RESET),
    .WARM_RESET     (WARM_RESET),
    .SKIP_CAL_RESET (SKIP_CAL_RESET),
    .SETTLE_RESET   (SETTLE_RESET)
  ) u_regs (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .address        (reg_addr),
    .write_data     (reg_wdata),
    .write_enable   (reg_we),
    .read_data      (reg_rdata),
    .enable         (enable),
    .standby        (standby),
    .warm           (warm),
    .skip_cal       (skip_cal),
    .restart        (restart),
    .lost_clear     (lost_clear),
    .override_band  (override_band),
    .override_dac   (override_dac),
    .override_delay (override_delay),
    .band_setting   (band_setting),
    .dac_setting    (dac_setting),
    .coarse_setting (coarse_setting),
    .fine_setting   (fine_setting),
    .acquire_shift  (acquire_shift),
    .track_shift    (track_shift),
    .pulse_width    (pw),
    .settle_cycles  (settle_cycles),
    .state          (state),
    .locked         (locked),
    .lost           (lost),
    .cal_fail       (cal_fail),
    .inverted       (inverted),
    .track_reached  (track_reached),
    .calibrated     (calibrated),
    .band           (band),
    .dac            (dac),
    .dtc            (dtc),
    .dtf            (dtf),
    .count          (count_value)
  );

  // bias_en falls with the state change to STANDBY, so injection is never
  // on with the bias off
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      bias_en <= 1'b1;
    else
      bias_en <= enable;

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic       filter_enable;
  logic       filter_raise;
  logic [3:0] filter_shift;
  logic       filter_load;
  logic       at_rail;

  sequencer #(
    .BAND_RESET      (BAND_RESET),
    .DTC_RESET       (DTC_RESET),
    .DTF_RESET       (DTF_RESET),
    .WARM_RESET      (WARM_RESET),
    .FINE_PER_COARSE (FINE_PER_COARSE)
  ) u_sequencer (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .enable         (enable),
    .standby        (standby),
    .warm           (warm),
    .skip_cal       (skip_cal),
    .restart        (restart),
    .lost_clear     (lost_clear),
    .settle_cycles  (settle_cycles),
    .acquire_shift  (acquire_shift),
    .track_shift    (track_shift),
    .override_band  (override_band),
    .override_delay (override_delay),
    .band_setting   (band_setting),
    .coarse_setting (coarse_setting),
    .fine_setting   (fine_setting),
    .count_valid    (count_valid),
    .count_value    (count_value),
    .early          (early_sync),
    .late           (late),
    .crossing       (sign2_sync),
    .at_rail        (at_rail),
    .state          (state),
    .band           (band),
    .dtc            (dtc),
    .dtf            (dtf),
    .inj_en         (inj_en),
    .cp_en          (cp_en),
    .ring_en        (ring_en),
    .div_en         (div_en),
    .filter_enable  (filter_enable),
    .filter_raise   (filter_raise),
    .filter_shift   (filter_shift),
    .filter_load    (filter_load),
    .count_restart  (count_restart),
    .locked         (locked),
    .lost           (lost),
    .cal_fail       (cal_fail),
    .inverted       (inverted),
    .track_reached  (track_reached),
    .calibrated     (calibrated)
  );

  // ==========================================================================
  // Integral path
  // ==========================================================================

  integral_filter #(
    .DAC_RESET          (DAC_RESET),
    .DAC_FRACTION_RESET (DAC_FRACTION_RESET)
  ) u_filter (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .enable    (filter_enable),
    .raise     (filter_raise),
    .shift     (filter_shift),
    .load      (filter_load || override_dac),
    .load_code (override_dac ? dac_setting : BAND_CODE),
    .code      (dac),
    .top       (dac_top),
    .fine      (dac_fine),
    .dump      (dac_dump),
    .tap       (dac_tap),
    .at_rail   (at_rail)
  );

endmodule
