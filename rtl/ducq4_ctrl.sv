// ==============================================================================
// ducq4_ctrl.sv        ducq4 control logic, top
// ==============================================================================

module ducq4_ctrl #(
  parameter int SETTLE_CYCLES = 220,   // 3.43 us at the fastest clk_logic; cpout to 4 mV of vmid takes 2.61 us at ss, -40 C, 1.71 V
  parameter int TRIAL_WAIT    = 7,     // 0.1 us for the oscillator after a band change
  parameter int WINDOW        = 128,   // one count is 15.6 MHz at the oscillator
  parameter int FAIL_COUNTS   = 3,     // half the largest band step (33 MHz at slow) plus one count
  parameter int STALL_CYCLES  = 16,    // about 0.25 us, four times the longest heartbeat gap
  parameter int COUNT_BITS    = 10     // 320 edges a window at the top band and slowest clk_logic
) (
  input  logic       clk_logic,
  input  logic       clk_fbh,
  input  logic       rst_n,

  input  logic       reg_clk,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       hold,
  output logic       en,
  output logic [3:0] band,
  output logic       lock,
  output logic       lol
);

  localparam int TARGET = 2 * WINDOW;

  logic                  rst_logic_n, rst_fbh_n, rst_reg_n;
  logic [COUNT_BITS-1:0] edges, count;
  logic                  override, recal_toggle, auto_recal, recal_taken;
  logic [3:0]            override_band;
  logic                  override_sync, recal_sync, auto_sync;
  logic [3:0]            override_band_sync;
  logic                  stall, stall_sync;
  logic                  search_start, search_window, lock_window, search_done, search_fail;
  logic [3:0]            search_band;
  logic                  override_in_use, cal_done, cal_fail;
  logic [2:0]            state_code;
  logic                  lock_held, lol_held;

  // reset release, one per domain
  ducq4_sync u_rst_logic (.clk(clk_logic), .rst_n(rst_n), .d(1'b1), .q(rst_logic_n));
  ducq4_sync u_rst_fbh   (.clk(clk_fbh),   .rst_n(rst_n), .d(1'b1), .q(rst_fbh_n));
  ducq4_sync u_rst_reg   (.clk(reg_clk),   .rst_n(rst_n), .d(1'b1), .q(rst_reg_n));

  // registers
  ducq4_regs u_regs (
    .reg_clk         (reg_clk),
    .rst_n           (rst_reg_n),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .override        (override),
    .recal_toggle    (recal_toggle),
    .auto_recal      (auto_recal),
    .override_band   (override_band),
    .recal_taken     (recal_taken),
    .override_in_use (override_in_use),
    .lock            (lock),
    .lol             (lol),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .state_code      (state_code),
    .band            (band)
  );

  ducq4_sync #(.WIDTH(7)) u_ctrl_sync (
    .clk   (clk_logic),
    .rst_n (rst_logic_n),
    .d     ({override, recal_toggle, auto_recal, override_band}),
    .q     ({override_sync, recal_sync, auto_sync, override_band_sync})
  );

  // edge counts
  ducq4_edges #(.BITS(COUNT_BITS)) u_edges (
    .clk_fbh     (clk_fbh),
    .rst_fbh_n   (rst_fbh_n),
    .clk_logic   (clk_logic),
    .rst_logic_n (rst_logic_n),
    .edges       (edges)
  );

  // sequencer
  ducq4_seq #(
    .COUNT_BITS    (COUNT_BITS),
    .WINDOW        (WINDOW),
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .TRIAL_WAIT    (TRIAL_WAIT)
  ) u_seq (
    .clk             (clk_logic),
    .rst_n           (rst_logic_n),
    .recal_toggle    (recal_sync),
    .auto_recal      (auto_sync),
    .override        (override_sync),
    .override_band   (override_band_sync),
    .recal_taken     (recal_taken),
    .edges           (edges),
    .stall           (stall_sync),
    .lol             (lol_held),
    .search_done     (search_done),
    .search_band     (search_band),
    .search_start    (search_start),
    .search_window   (search_window),
    .lock_window     (lock_window),
    .count           (count),
    .hold            (hold),
    .en              (en),
    .band            (band),
    .override_in_use (override_in_use),
    .state_code      (state_code)
  );

  // The search ends one edge before the loop closes on its band. Its flags
  // are gated by en so that STATUS shows them only with that band in use.
  assign cal_done = search_done && en;
  assign cal_fail = search_fail && en;

  // band search
  ducq4_search #(
    .COUNT_BITS  (COUNT_BITS),
    .TARGET      (TARGET),
    .FAIL_COUNTS (FAIL_COUNTS)
  ) u_search (
    .clk         (clk_logic),
    .rst_n       (rst_logic_n),
    .start       (search_start),
    .window_done (search_window),
    .count       (count),
    .band        (search_band),
    .done        (search_done),
    .fail        (search_fail)
  );

  // lock detector
  ducq4_lockdet #(
    .COUNT_BITS (COUNT_BITS),
    .TARGET     (TARGET)
  ) u_lockdet (
    .clk         (clk_logic),
    .rst_n       (rst_logic_n),
    .closed      (en),
    .window_done (lock_window),
    .count       (count),
    .stall       (stall_sync),
    .lock        (lock_held),
    .lol         (lol_held)
  );

  // watchdog
  ducq4_watchdog #(.STALL_CYCLES(STALL_CYCLES)) u_watchdog (
    .clk_logic   (clk_logic),
    .rst_logic_n (rst_logic_n),
    .clk_fbh     (clk_fbh),
    .rst_fbh_n   (rst_fbh_n),
    .lol         (lol_held),
    .stall       (stall)
  );

  ducq4_sync u_stall_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(stall), .q(stall_sync));

  // The stall reaches the flags without a clk_logic edge, because that
  // clock is the one that has stopped.
  assign lock = lock_held && !stall;
  assign lol  = lol_held || stall;

endmodule
