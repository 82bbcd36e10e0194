// ==============================================================================
// ducq4_lockdet.sv        lock and loss-of-lock on running count
// ==============================================================================

module ducq4_lockdet #(
  parameter int COUNT_BITS = 10,
  parameter int TARGET     = 256
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  closed,
  input  logic                  window_done,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  stall,
  output logic                  lock,
  output logic                  lol
);

  localparam int SUM_BITS = COUNT_BITS + 2;

  // Lock needs four good windows after a lol, where two suffice after
  // closing, because a loop slipping half a count a window or more then
  // reaches two counts before lock can return.
  localparam logic [2:0] FIRST_WINDOWS  = 3'd2;
  localparam logic [2:0] RELOCK_WINDOWS = 3'd4;

  logic signed [SUM_BITS-1:0] error, total, total_next;
  logic [2:0]                 good_windows, needed;
  logic                       discard, bad, relock;

  // window error and running total
  assign error      = $signed(SUM_BITS'(count)) - $signed(SUM_BITS'(TARGET));
  assign total_next = total + error;
  assign bad        = (error > 1) || (error < -1) || (total_next > 1) || (total_next < -1);
  assign needed     = relock ? RELOCK_WINDOWS : FIRST_WINDOWS;

  // A bad window restarts the total, so after lol the total starts again at
  // each window boundary until a window is within one count. The window
  // that spans a clk_logic pause is dropped.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock         <= 1'b0;
      lol          <= 1'b0;
      total        <= '0;
      good_windows <= '0;
      discard      <= 1'b0;
      relock       <= 1'b0;
    end else if (stall) begin
      lock         <= 1'b0;
      lol          <= 1'b1;
      total        <= '0;
      good_windows <= '0;
      discard      <= 1'b1;
      relock       <= 1'b1;
    end else if (!closed) begin
      lock         <= 1'b0;
      total        <= '0;
      good_windows <= '0;
      discard      <= 1'b0;
      relock       <= 1'b0;
    end else if (window_done) begin
      if (discard) begin
        discard <= 1'b0;
      end else if (bad) begin
        lock         <= 1'b0;
        lol          <= 1'b1;
        total        <= '0;
        good_windows <= '0;
        relock       <= 1'b1;
      end else begin
        total <= total_next;
        if (good_windows + 3'd1 >= needed) begin
          lock         <= 1'b1;
          lol          <= 1'b0;
          good_windows <= needed;
        end else begin
          good_windows <= good_windows + 3'd1;
        end
      end
    end

endmodule
