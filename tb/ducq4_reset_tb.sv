// ==============================================================================
// ducq4_reset_tb.sv        unknown outputs after reset
// ==============================================================================

`timescale 1ns/1ps

module ducq4_reset_tb;

  localparam int CHECKS = 400;   // one every 5 ns from the fifth slow cycle

  logic       clk_logic = 1'b0;
  logic       clk_fbh   = 1'b0;
  logic       reg_clk   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       reg_we    = 1'b0;
  logic [1:0] reg_addr  = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        hold, en, lock, lol;
  wire  [3:0] band;

  // clocks, unrelated in phase
  initial forever #8.0 clk_logic = !clk_logic;
  initial begin
    #3.1;
    forever #7.3 clk_fbh = !clk_fbh;
  end
  initial begin
    #1.7;
    forever #5.0 reg_clk = !reg_clk;
  end

  ducq4_ctrl dut (
    .clk_logic (clk_logic),
    .clk_fbh   (clk_fbh),
    .rst_n     (rst_n),
    .reg_clk   (reg_clk),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .hold      (hold),
    .en        (en),
    .band      (band),
    .lock      (lock),
    .lol       (lol)
  );

  wire [15:0] outputs = {reg_rdata, lol, lock, band, en, hold};
  logic [15:0] unknown = '0;

  // Every read address is visited, so each read path is checked.
  always @(posedge reg_clk) reg_addr <= reg_addr + 2'd1;

  initial begin
    #5.0   rst_n = 1'b0;
    #200.0 rst_n = 1'b1;

    // a few cycles of each clock
    #80.0;
    for (int i = 0; i < CHECKS; i++) begin
      for (int b = 0; b < 16; b++)
        if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
      #5.0;
    end

    for (int b = 0; b < 16; b++)
      if (unknown[b]) $display("FAIL reset: output bit %0d unknown after reset", b);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
