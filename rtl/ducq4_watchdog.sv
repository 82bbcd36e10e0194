// ==============================================================================
// ducq4_watchdog.sv        clk_logic pause detector in clk_fbh
// ==============================================================================

module ducq4_watchdog #(
  parameter int STALL_CYCLES = 16
) (
  input  logic clk_logic,
  input  logic rst_logic_n,
  input  logic clk_fbh,
  input  logic rst_fbh_n,
  input  logic lol,
  output logic stall
);

  localparam int QUIET_BITS = $clog2(STALL_CYCLES + 1);
  localparam logic [QUIET_BITS-1:0] QUIET_LIMIT = QUIET_BITS'(STALL_CYCLES - 1);

  logic [1:0]            beat_count;
  logic                  beat_sync, beat_last, lol_sync;
  logic [QUIET_BITS-1:0] quiet;

  // heartbeat, moving every two clk_logic cycles
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) beat_count <= '0;
    else              beat_count <= beat_count + 1'b1;

  ducq4_sync #(.WIDTH(2)) u_sync (
    .clk   (clk_fbh),
    .rst_n (rst_fbh_n),
    .d     ({beat_count[1], lol}),
    .q     ({beat_sync, lol_sync})
  );

  // The stall is held until clk_logic runs again and its own lol is seen
  // high, so the lol output has no gap when the clock returns.
  always_ff @(posedge clk_fbh or negedge rst_fbh_n)
    if (!rst_fbh_n) begin
      beat_last <= 1'b0;
      quiet     <= '0;
      stall     <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      if (beat_sync != beat_last) begin
        quiet <= '0;
        if (lol_sync) stall <= 1'b0;
      end else if (quiet == QUIET_LIMIT) begin
        stall <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

endmodule
