// ============================================================================
// regs.sv  control and status registers
// ============================================================================
`timescale 1ns/1ps

module regs #(
  parameter logic [4:0] BAND_RESET     = 5'd16,
  parameter logic [9:0] DAC_RESET      = 10'd512,
  parameter logic [3:0] DTC_RESET      = 4'd8,
  parameter logic [3:0] DTF_RESET      = 4'd8,
  parameter logic [1:0] PW_RESET       = 2'd1,
  parameter bit         WARM_RESET     = 1'b0,
  parameter bit         SKIP_CAL_RESET = 1'b0,
  parameter logic [7:0] SETTLE_RESET   = 8'd6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic [7:0]  write_data,
  input  logic        write_enable,
  output logic [7:0]  read_data,

  output logic        enable,
  output logic        standby,
  output logic        warm,
  output logic        skip_cal,
  output logic        restart,
  output logic        lost_clear,
  output logic        override_band,
  output logic        override_dac,
  output logic        override_delay,
  output logic [4:0]  band_setting,
  output logic [9:0]  dac_setting,
  output logic [3:0]  coarse_setting,
  output logic [3:0]  fine_setting,
  output logic [3:0]  acquire_shift,
  output logic [3:0]  track_shift,
  output logic [1:0]  pulse_width,
  output logic [7:0]  settle_cycles,

  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lost,
  input  logic        cal_fail,
  input  logic        inverted,
  input  logic        track_reached,
  input  logic        calibrated,
  input  logic [4:0]  band,
  input  logic [9:0]  dac,
  input  logic [3:0]  dtc,
  input  logic [3:0]  dtf,
  input  logic [11:0] count
);

  // ==========================================================================
  // Register map
  // ==========================================================================

  localparam logic [3:0] CONTROL        = 4'h0;
  localparam logic [3:0] OVERRIDE       = 4'h1;
  localparam logic [3:0] BAND_SET       = 4'h2;
  localparam logic [3:0] DAC_SET_HIGH   = 4'h3;
  localparam logic [3:0] DAC_SET_LOW    = 4'h4;
  localparam logic [3:0] DELAY_SET      = 4'h5;
  localparam logic [3:0] GAIN           = 4'h6;
  localparam logic [3:0] PULSE          = 4'h7;
  localparam logic [3:0] SETTLE         = 4'h8;
  localparam logic [3:0] STATUS         = 4'h9;
  localparam logic [3:0] BAND_READ      = 4'ha;
  localparam logic [3:0] DAC_READ_HIGH  = 4'hb;
  localparam logic [3:0] DAC_READ_LOW   = 4'hc;
  localparam logic [3:0] DELAY_READ     = 4'hd;
  localparam logic [3:0] COUNT_HIGH     = 4'he;
  localparam logic [3:0] COUNT_LOW      = 4'hf;

  // ==========================================================================
  // Writes
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      standby        <= 1'b0;
      warm           <= WARM_RESET;
      skip_cal       <= SKIP_CAL_RESET;
      restart        <= 1'b0;
      lost_clear     <= 1'b0;
      override_band  <= 1'b0;
      override_dac   <= 1'b0;
      override_delay <= 1'b0;
      band_setting   <= BAND_RESET;
      dac_setting    <= DAC_RESET;
      coarse_setting <= DTC_RESET;
      fine_setting   <= DTF_RESET;
      acquire_shift  <= 4'd10;
      track_shift    <= 4'd6;
      pulse_width    <= PW_RESET;
      settle_cycles  <= SETTLE_RESET;
    end else begin
      restart    <= 1'b0;
      lost_clear <= 1'b0;
      if (write_enable)
        case (address)
          CONTROL: begin
            enable   <= write_data[0];
            standby  <= write_data[1];
            warm     <= write_data[2];
            skip_cal <= write_data[3];
            restart  <= write_data[4];
          end
          OVERRIDE: begin
            override_band  <= write_data[0];
            override_dac   <= write_data[1];
            override_delay <= write_data[2];
          end
          BAND_SET:     band_setting      <= write_data[4:0];
          DAC_SET_HIGH: dac_setting[9:2]  <= write_data;
          DAC_SET_LOW:  dac_setting[1:0]  <= write_data[1:0];
          DELAY_SET: begin
            coarse_setting <= write_data[7:4];
            fine_setting   <= write_data[3:0];
          end
          GAIN: begin
            acquire_shift <= write_data[3:0];
            track_shift   <= write_data[7:4];
          end
          PULSE:  pulse_width   <= write_data[1:0];
          SETTLE: settle_cycles <= write_data;
          STATUS: lost_clear    <= write_data[4];
          default: ;
        endcase
    end

  // ==========================================================================
  // Reads
  // ==========================================================================

  logic [7:0] dac_setting_high, dac_setting_low;
  logic [7:0] dac_high, dac_low;
  logic [7:0] count_high, count_low;

  assign dac_setting_high = dac_setting[9:2];
  assign dac_setting_low  = {6'd0, dac_setting[1:0]};
  assign dac_high         = dac[9:2];
  assign dac_low          = {calibrated, 5'd0, dac[1:0]};
  assign count_high       = count[11:4];
  assign count_low        = {4'd0, count[3:0]};

  always_comb
    case (address)
      CONTROL:       read_data = {4'd0, skip_cal, warm, standby, enable};
      OVERRIDE:      read_data = {5'd0, override_delay, override_dac, override_band};
      BAND_SET:      read_data = {3'd0, band_setting};
      DAC_SET_HIGH:  read_data = dac_setting_high;
      DAC_SET_LOW:   read_data = dac_setting_low;
      DELAY_SET:     read_data = {coarse_setting, fine_setting};
      GAIN:          read_data = {track_shift, acquire_shift};
      PULSE:         read_data = {6'd0, pulse_width};
      SETTLE:        read_data = settle_cycles;
      STATUS:        read_data = {track_reached, inverted, cal_fail, lost, locked, state};
      BAND_READ:     read_data = {3'd0, band};
      DAC_READ_HIGH: read_data = dac_high;
      DAC_READ_LOW:  read_data = dac_low;
      DELAY_READ:    read_data = {dtc, dtf};
      COUNT_HIGH:    read_data = count_high;
      COUNT_LOW:     read_data = count_low;
      default:       read_data = 8'd0;
    endcase

endmodule
