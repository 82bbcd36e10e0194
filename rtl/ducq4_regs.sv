// ==============================================================================
// ducq4_regs.sv        register block in reg_clk
// ==============================================================================

module ducq4_regs (
  input  logic        reg_clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  // Bits 7:4 of the write word hold no register.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  reg_rdata,

  // control, to clk_logic
  output logic        override,
  output logic        recal_toggle,
  output logic        auto_recal,
  output logic [3:0]  override_band,

  // status, from other domains
  input  logic        recal_taken,
  input  logic        override_in_use,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [2:0]  state_code,
  input  logic [3:0]  band
);

  localparam logic [1:0] CTRL     = 2'd0;
  localparam logic [1:0] BAND_OVR = 2'd1;
  localparam logic [1:0] STATUS   = 2'd2;
  localparam logic [1:0] BAND     = 2'd3;

  logic       taken_sync, in_use_sync;
  logic       recal_busy, override_busy, busy;
  logic       lock_sync, lol_sync, cal_done_sync, cal_fail_sync;
  logic [2:0] state_sync;
  logic [3:0] band_sync;

  // Status words cross bit by bit, so a read during a change of state or
  // band can mix old and new bits for one reg_clk cycle.
  ducq4_sync #(.WIDTH(13)) u_sync (
    .clk   (reg_clk),
    .rst_n (rst_n),
    .d     ({recal_taken, override_in_use, lock, lol, cal_done, cal_fail, state_code, band}),
    .q     ({taken_sync, in_use_sync, lock_sync, lol_sync, cal_done_sync, cal_fail_sync, state_sync, band_sync})
  );

  // An override change is pending until the band that it selects is the
  // band in use.
  assign recal_busy    = recal_toggle != taken_sync;
  assign override_busy = (override != in_use_sync) || (override && override_band != band_sync);
  assign busy          = recal_busy || override_busy;

  // writes
  // A recalibrate write while one is pending is dropped rather than
  // toggling the request back before clk_logic has seen it.
  always_ff @(posedge reg_clk or negedge rst_n)
    if (!rst_n) begin
      override      <= 1'b0;
      recal_toggle  <= 1'b0;
      auto_recal    <= 1'b0;
      override_band <= '0;
    end else if (reg_we) begin
      case (reg_addr)
        CTRL: begin
          override   <= reg_wdata[0];
          auto_recal <= reg_wdata[2];
          if (reg_wdata[1] && !recal_busy) recal_toggle <= !recal_toggle;
        end
        BAND_OVR: override_band <= reg_wdata[3:0];
        default: ;
      endcase
    end

  // reads
  always_comb
    case (reg_addr)
      CTRL:     reg_rdata = {5'd0, auto_recal, busy, override};
      BAND_OVR: reg_rdata = {4'd0, override_band};
      STATUS:   reg_rdata = {1'b0, state_sync, cal_fail_sync, cal_done_sync, lol_sync, lock_sync};
      BAND:     reg_rdata = {4'd0, band_sync};
      default:  reg_rdata = '0;
    endcase

endmodule
