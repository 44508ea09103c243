// ============================================================================
// integral_filter.sv  sign-stepped saturating integral accumulator
// ============================================================================
`timescale 1ns/1ps

module integral_filter #(
  parameter logic [9:0]  DAC_RESET          = 10'd512,
  parameter logic [11:0] DAC_FRACTION_RESET = 12'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        raise,
  input  logic [3:0]  shift,
  input  logic        load,
  input  logic [9:0]  load_code,
  output logic [9:0]  code,
  output logic [31:0] top,
  output logic [31:0] fine,
  output logic [31:0] dump,
  output logic [31:0] tap,
  output logic        at_rail
);

  localparam int FRACTION = 12;
  localparam int WIDTH    = 10 + FRACTION;
  localparam logic [WIDTH-1:0] FULL = '1;

  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] step;

  assign step = WIDTH'(1) << shift;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      accumulator <= {DAC_RESET, DAC_FRACTION_RESET};
    else if (load)
      accumulator <= {load_code, {FRACTION{1'b0}}};
    else if (enable) begin
      if (raise)
        accumulator <= (accumulator > FULL - step) ? FULL : accumulator + step;
      else
        accumulator <= (accumulator < step) ? '0 : accumulator - step;
    end

  // ==========================================================================
  // Fraction to the DAC
  // ==========================================================================

  // A first-order delta-sigma carries the fraction into the DAC's LSB. One
  // LSB moves the pump's static phase by more than a small reference
  // disturbance, so a bare integer code locks into a one-code limit cycle
  // that the loop follows. The DAC's output pole averages the carries.

  logic [9:0]          whole;
  logic [FRACTION-1:0] residue;
  logic [FRACTION:0]   residue_sum;
  logic [9:0]          code_next;

  assign whole       = accumulator[WIDTH-1 -: 10];
  assign residue_sum = {1'b0, residue} + {1'b0, accumulator[FRACTION-1:0]};
  assign at_rail     = (whole == 10'd0) || (whole == 10'h3ff);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      residue <= '0;
    else
      residue <= residue_sum[FRACTION-1:0];

  // A load reaches the register on its own edge, so an override or the band
  // search code takes effect with no added cycle. Only the delta-sigma path
  // pays the register's cycle.
  logic carry;

  assign carry     = residue_sum[FRACTION] && whole != 10'h3ff;
  assign code_next = load ? load_code : whole + 10'(carry);

  // ==========================================================================
  // Registered code and DAC selects
  // ==========================================================================

  // Every line to the DAC's switch gates leaves a flop, so a carry through
  // the adder never glitches a gate. Units below k feed the resistor load's
  // top, unit k feeds tap j, and the units above k go to the dump. The masks
  // are written out rather than left to a function, because Icarus runs a
  // function call as a thread on every clock.

  localparam logic [4:0] RESET_UNIT = DAC_RESET[9:5];
  localparam logic [4:0] RESET_TAP  = DAC_RESET[4:0];

  logic [4:0] unit_next;
  logic [4:0] tap_next;

  assign unit_next = code_next[9:5];
  assign tap_next  = code_next[4:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= DAC_RESET;
      top  <= (32'd1 << RESET_UNIT) - 32'd1;
      fine <= 32'd1 << RESET_UNIT;
      dump <= ~(((32'd1 << RESET_UNIT) - 32'd1) | (32'd1 << RESET_UNIT));
      tap  <= 32'd1 << RESET_TAP;
    end else begin
      code <= code_next;
      top  <= (32'd1 << unit_next) - 32'd1;
      fine <= 32'd1 << unit_next;
      dump <= ~(((32'd1 << unit_next) - 32'd1) | (32'd1 << unit_next));
      tap  <= 32'd1 << tap_next;
    end

endmodule
