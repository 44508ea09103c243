// ============================================================================
// loop_cosim.sv  control logic wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns/1ps

module loop_cosim #(
  parameter logic [4:0] BAND_RESET     = 5'd16,
  parameter logic [9:0] DAC_RESET      = 10'd512,
  parameter logic [11:0] DAC_FRACTION_RESET = 12'd0,
  parameter logic [9:0] DAC_TRACK      = 10'd512,
  parameter logic [3:0] DTC_RESET      = 4'd8,
  parameter logic [3:0] DTF_RESET      = 4'd8,
  parameter logic [1:0] PW_RESET       = 2'd1,
  parameter bit         WARM_RESET     = 1'b1,
  parameter bit         SKIP_CAL_RESET = 1'b1,
  parameter logic [7:0] SETTLE_RESET   = 8'd6,
  parameter int         UNIT_FIRST     = 16,
  parameter int         TAP_FIRST      = 0
) (
  input  logic [5:0]  in,
  output logic [31:0] out
);

  // in  = {clk, rst_n, fb, early, sign1, sign2}
  // out = {inj_en, cp_en, top and fine of units UNIT_FIRST + 1 and
  //        UNIT_FIRST, taps TAP_FIRST + 25 down to TAP_FIRST}

  // ngspice's d_cosim stalls at time zero with more than 32 output bits, so
  // only the DAC selects that the run's codes can move leave this wrapper,
  // and the deck reads the code back from them. ring_en and div_en stay
  // high through the run and are not passed.

  logic        clk, rst_n, fb, early, sign1, sign2;
  logic [9:0]  dac;
  logic [31:0] dac_top, dac_fine, dac_dump, dac_tap;
  logic        inj_en, cp_en, ring_en, div_en;
  logic [25:0] taps;

  assign {clk, rst_n, fb, early, sign1, sign2} = in;

  for (genvar index = 0; index < 26; index++) begin : window
    assign taps[index] = dac_tap[(TAP_FIRST + index) % 32];
  end

  assign out = {inj_en, cp_en,
                dac_top[UNIT_FIRST + 1], dac_top[UNIT_FIRST],
                dac_fine[UNIT_FIRST + 1], dac_fine[UNIT_FIRST], taps};

  // This run enters TRACK through a skipped calibration on purpose (the
  // SKIP_CAL_RESET default), because the delay code comes from the model's
  // calibration on the same fit. The logic's calibrated flag stays low.

  // ==========================================================================
  // TRACK entry code
  // ==========================================================================

  // The integral path enters TRACK at the code where the model's FTL settles
  // with injection on. DAC_SET is written once the reset synchroniser has
  // let go, and the dac override is held for the one cycle before the edge
  // that raises inj_en, so the new code and injection start on the same edge.

  localparam logic [3:0] OVERRIDE     = 4'h1;
  localparam logic [3:0] DAC_SET_HIGH = 4'h3;
  localparam logic [3:0] DAC_SET_LOW  = 4'h4;

  logic [7:0] edges;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 8'd0;
    else if (edges != 8'hff)
      edges <= edges + 8'd1;

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = OVERRIDE;
    reg_wdata = 8'h00;
    if (edges == 8'd2) begin
      reg_addr  = DAC_SET_HIGH;
      reg_wdata = DAC_TRACK[9:2];
    end else if (edges == 8'd3) begin
      reg_addr  = DAC_SET_LOW;
      reg_wdata = {6'd0, DAC_TRACK[1:0]};
    end else if (edges == SETTLE_RESET)
      reg_wdata = 8'h02;
    else if (edges != SETTLE_RESET + 8'd1)
      reg_we = 1'b0;
  end

  pll_logic #(
    .BAND_RESET     (BAND_RESET),
    .DAC_RESET      (DAC_RESET),
    .DAC_FRACTION_RESET (DAC_FRACTION_RESET),
    .DTC_RESET      (DTC_RESET),
    .DTF_RESET      (DTF_RESET),
    .PW_RESET       (PW_RESET),
    .WARM_RESET     (WARM_RESET),
    .SKIP_CAL_RESET (SKIP_CAL_RESET),
    .SETTLE_RESET   (SETTLE_RESET)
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
    .reg_rdata (),
    .band      (),
    .dac       (dac),
    .dac_top   (dac_top),
    .dac_fine  (dac_fine),
    .dac_dump  (dac_dump),
    .dac_tap   (dac_tap),
    .dtc       (),
    .dtf       (),
    .pw        (),
    .inj_en    (inj_en),
    .cp_en     (cp_en),
    .ring_en   (ring_en),
    .div_en    (div_en),
    .bias_en   (),
    .locked    (),
    .lost      (),
    .cal_fail  (),
    .inverted  (),
    .calibrated (),
    .state     ()
  );

endmodule
