// ============================================================================
// fb_count.sv  divider edge count over a reference window
// ============================================================================
`timescale 1ns/1ps

module fb_count #(
  parameter int WINDOW = 1024,
  parameter int WIDTH  = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             fb_rst_n,
  input  logic             restart,
  output logic             valid,
  output logic [WIDTH-1:0] count
);

  // ==========================================================================
  // Divider domain
  // ==========================================================================

  logic             fb_rst_sync_n;
  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] fb_binary_next;

  reset_sync u_fb_reset (
    .clk        (fb),
    .rst_n      (fb_rst_n),
    .rst_sync_n (fb_rst_sync_n)
  );

  assign fb_binary_next = fb_binary + 1'b1;

  // Only the Gray register crosses to clk, one bit changing per fb edge, so a
  // sample taken at any instant is either the old or the new count.
  always_ff @(posedge fb or negedge fb_rst_sync_n)
    if (!fb_rst_sync_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // ==========================================================================
  // Reference domain
  // ==========================================================================

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary_now;
  logic [WIDTH-1:0] binary_start;
  logic [$clog2(WINDOW)-1:0] timer;
  logic             primed;

  sync2 #(.WIDTH(WIDTH)) u_gray_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (fb_gray),
    .q     (gray_sync)
  );

  // Gray to binary, each bit the XOR of the Gray bits at and above it. It
  // is written as plain assignments because Icarus runs a function in a
  // continuous assignment as a thread, which cost the logic bench a tenth
  // of its time.
  for (genvar i = 0; i < WIDTH; i++) begin : gray_bit
    assign binary_now[i] = ^gray_sync[WIDTH-1:i];
  end

  // Window and difference
  // The first window after reset is not reported, because the divider
  // counter leaves its own reset a few fb edges after this domain.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer        <= '0;
      primed       <= 1'b0;
      binary_start <= '0;
      valid        <= 1'b0;
      count        <= '0;
    end else begin
      valid <= 1'b0;
      if (restart) begin
        timer        <= '0;
        binary_start <= binary_now;
      end else if (timer == WINDOW - 1) begin
        timer        <= '0;
        primed       <= 1'b1;
        binary_start <= binary_now;
        if (primed) begin
          count <= binary_now - binary_start;
          valid <= 1'b1;
        end
      end else begin
        timer <= timer + 1'b1;
      end
    end

endmodule
