// ==============================================================================
// ducq4_search.sv        binary band search on window counts
// ==============================================================================

module ducq4_search #(
  parameter int COUNT_BITS  = 10,
  parameter int TARGET      = 256,
  parameter int FAIL_COUNTS = 3
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  window_done,
  input  logic [COUNT_BITS-1:0] count,
  output logic [3:0]            band,
  output logic                  done,
  output logic                  fail
);

  localparam logic [COUNT_BITS-1:0] TARGET_COUNT = COUNT_BITS'(TARGET);
  localparam logic [COUNT_BITS-1:0] FAIL_LOW     = COUNT_BITS'(TARGET - FAIL_COUNTS);
  localparam logic [COUNT_BITS-1:0] FAIL_HIGH    = COUNT_BITS'(TARGET + FAIL_COUNTS);

  // probe is the one-hot trial bit, zero in the fifth window
  logic [3:0]            code, probe, rejected_code;
  logic [COUNT_BITS-1:0] code_count, rejected_count;
  logic                  code_counted, rejected;

  logic [3:0]            code_next, probe_next, rejected_code_next;
  logic [COUNT_BITS-1:0] code_count_next, rejected_count_next;
  logic                  code_counted_next, rejected_next, finish;

  logic [COUNT_BITS-1:0] code_distance, rejected_distance, chosen_count;
  logic                  take_rejected, chosen_fails;
  logic [3:0]            chosen;

  // trial judgement
  always_comb begin
    code_next           = code;
    probe_next          = probe;
    rejected_code_next  = rejected_code;
    code_count_next     = code_count;
    rejected_count_next = rejected_count;
    code_counted_next   = code_counted;
    rejected_next       = rejected;

    if (probe != '0) begin
      if (count > TARGET_COUNT) begin
        code_next         = code | probe;
        code_count_next   = count;
        code_counted_next = 1'b1;
      end else begin
        rejected_code_next  = code | probe;
        rejected_count_next = count;
        rejected_next       = 1'b1;
      end
      probe_next = probe >> 1;
    end else begin
      code_count_next   = count;
      code_counted_next = 1'b1;
    end

    // Band 0000 is never counted when every trial bit is rejected, so it
    // gets a fifth window of its own before the choice.
    finish = (probe_next == '0) && code_counted_next;
  end

  // nearer of the final code and the last rejected one
  always_comb begin
    code_distance     = (code_count_next > TARGET_COUNT) ? code_count_next - TARGET_COUNT
                                                         : TARGET_COUNT - code_count_next;
    rejected_distance = TARGET_COUNT - rejected_count_next;

    // A tie keeps the final code.
    take_rejected = rejected_next && (rejected_distance < code_distance);
    chosen        = take_rejected ? rejected_code_next  : code_next;
    chosen_count  = take_rejected ? rejected_count_next : code_count_next;

    // end codes fail only when out on the outward side
    chosen_fails = ((chosen == 4'b0000) && (chosen_count < FAIL_LOW)) ||
                   ((chosen == 4'b1111) && (chosen_count > FAIL_HIGH));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code           <= '0;
      probe          <= 4'b1000;
      rejected_code  <= '0;
      code_count     <= '0;
      rejected_count <= '0;
      code_counted   <= 1'b0;
      rejected       <= 1'b0;
      band           <= 4'b1000;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (start) begin
      code           <= '0;
      probe          <= 4'b1000;
      rejected_code  <= '0;
      code_count     <= '0;
      rejected_count <= '0;
      code_counted   <= 1'b0;
      rejected       <= 1'b0;
      band           <= 4'b1000;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (window_done && !done) begin
      code           <= code_next;
      probe          <= probe_next;
      rejected_code  <= rejected_code_next;
      code_count     <= code_count_next;
      rejected_count <= rejected_count_next;
      code_counted   <= code_counted_next;
      rejected       <= rejected_next;
      band           <= finish ? chosen : code_next | probe_next;
      done           <= finish;
      fail           <= finish && chosen_fails;
    end

endmodule
