// ============================================================================
// tb_reset.sv  unknown outputs of the control logic after reset
// ============================================================================
`timescale 1ns/1ps

// ============================================================================
// One logic instance and its output bits
// ============================================================================

module reset_case #(
  parameter bit WARM_RESET     = 1'b0,
  parameter bit SKIP_CAL_RESET = 1'b0,
  parameter bit UNKNOWN_INPUTS = 1'b0
) (
  input logic clk,
  input logic rst_n
);

  localparam int OUTPUT_BITS = 174;

  logic       fb, early, sign1, sign2;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [9:0] dac;
  logic [31:0] dac_top, dac_fine, dac_dump, dac_tap;
  logic [3:0] dtc, dtf;
  logic [1:0] pw;
  logic       inj_en, cp_en, ring_en, div_en, bias_en;
  logic       locked, lost, cal_fail, inverted, calibrated;
  logic [2:0] state;

  pll_logic #(
    .WARM_RESET (WARM_RESET), .SKIP_CAL_RESET (SKIP_CAL_RESET)
  ) u_logic (
    .clk (clk), .rst_n (rst_n), .fb (fb), .early (early), .sign1 (sign1), .sign2 (sign2),
    .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_we (reg_we), .reg_rdata (reg_rdata),
    .band (band), .dac (dac), .dac_top (dac_top), .dac_fine (dac_fine), .dac_dump (dac_dump),
    .dac_tap (dac_tap), .dtc (dtc), .dtf (dtf), .pw (pw), .inj_en (inj_en), .cp_en (cp_en),
    .ring_en (ring_en), .div_en (div_en), .bias_en (bias_en), .locked (locked), .lost (lost),
    .cal_fail (cal_fail), .inverted (inverted), .calibrated (calibrated), .state (state)
  );

  // Inputs in reset
  // The analog inputs and the write data may be unknown while rst_n is low,
  // because the samplers and the divider have not started. The address and
  // write enable never may, since a read or write follows at once.
  initial begin
    reg_addr = 4'h0;
    reg_we   = 1'b0;
    if (UNKNOWN_INPUTS) begin
      {fb, early, sign1, sign2} = 4'bxxxx;
      reg_wdata = 8'hxx;
    end else begin
      {fb, early, sign1, sign2} = 4'b0101;
      reg_wdata = 8'h00;
    end
    @(posedge rst_n);
    {early, sign1, sign2} = 3'b101;
    fb = 1'b0;
  end

  // Divider running from the release on
  always @(posedge clk) if (rst_n) #1.3 fb = 1'b1;
  always @(negedge clk) if (rst_n) #1.3 fb = 1'b0;

  // Unknown bits at every register address
  function automatic int unknown_bits(input logic [255:0] value, input int width);
    int total = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
    return total;
  endfunction

  task automatic count_unknowns(output int total);
    logic [OUTPUT_BITS-1:0] outputs;
    total = 0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      outputs = {reg_rdata, band, dac, dac_top, dac_fine, dac_dump, dac_tap, dtc, dtf, pw, inj_en, cp_en,
                 ring_en, div_en, bias_en, locked, lost, cal_fail, inverted, calibrated, state};
      if (address == 0)
        total += unknown_bits(256'(outputs), OUTPUT_BITS);
      else
        total += unknown_bits(256'(reg_rdata), 8);
    end
    reg_addr = 4'h0;
  endtask

endmodule

// ============================================================================
// Testbench
// ============================================================================

module tb_reset;

  localparam real PERIOD         = 4.0;
  localparam int  RESET_CYCLES   = 8;
  localparam int  RELEASE_CYCLES = 3;

  logic clk = 1'b0;
  logic rst_n;

  always #(PERIOD / 2) clk = ~clk;

  // Assigned at time zero, not declared with a value, so the flops see a reset edge
  initial begin
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #1.1 rst_n = 1'b1;
  end

  reset_case #(.UNKNOWN_INPUTS (1'b0))                                    u_cold        (.clk (clk), .rst_n (rst_n));
  reset_case #(.UNKNOWN_INPUTS (1'b1))                                    u_cold_x      (.clk (clk), .rst_n (rst_n));
  reset_case #(.WARM_RESET (1'b1), .SKIP_CAL_RESET (1'b1), .UNKNOWN_INPUTS (1'b0)) u_warm   (.clk (clk), .rst_n (rst_n));
  reset_case #(.WARM_RESET (1'b1), .SKIP_CAL_RESET (1'b1), .UNKNOWN_INPUTS (1'b1)) u_warm_x (.clk (clk), .rst_n (rst_n));

  // ==========================================================================
  // Counts in reset and after the release
  // ==========================================================================

  task automatic count_all(input string moment, inout int total);
    int held [4];
    u_cold.count_unknowns(held[0]);
    u_cold_x.count_unknowns(held[1]);
    u_warm.count_unknowns(held[2]);
    u_warm_x.count_unknowns(held[3]);
    $display("INFO %s: unknown bits cold %0d, cold with unknown inputs %0d, warm %0d, warm with unknown inputs %0d",
             moment, held[0], held[1], held[2], held[3]);
    total += held[0] + held[1] + held[2] + held[3];
  endtask

  initial begin
    int unknowns;

    unknowns = 0;
    repeat (RESET_CYCLES - 2) @(posedge clk);
    @(negedge clk);
    count_all("reset held", unknowns);

    // The synchroniser releases on the second clk edge after rst_n rises
    @(posedge rst_n);
    repeat (2 + RELEASE_CYCLES) @(posedge clk);
    @(negedge clk);
    count_all("after release", unknowns);

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "%0d output bits unknown around reset", unknowns);
    $finish;
  end

endmodule
