// ==============================================================================
// ducq4_seq.sv        start-up sequencer and count windows
// ==============================================================================

module ducq4_seq #(
  parameter int COUNT_BITS    = 10,
  parameter int WINDOW        = 128,
  parameter int SETTLE_CYCLES = 110,
  parameter int TRIAL_WAIT    = 7
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // register side, synchronized
  input  logic                  recal_toggle,
  input  logic                  auto_recal,
  input  logic                  override,
  input  logic [3:0]            override_band,
  output logic                  recal_taken,

  // detectors
  input  logic [COUNT_BITS-1:0] edges,
  input  logic                  stall,
  input  logic                  lol,

  // band search
  input  logic                  search_done,
  input  logic [3:0]            search_band,
  output logic                  search_start,
  output logic                  search_window,
  output logic                  lock_window,
  output logic [COUNT_BITS-1:0] count,

  // loop controls
  output logic                  hold,
  output logic                  en,
  output logic [3:0]            band,
  output logic                  override_in_use,
  output logic [2:0]            state_code
);

  // An oscillator edge shows in edges three cycles late (two synchronizer
  // flops and the sum), so each window opens that much later to keep
  // TRIAL_WAIT after a band change.
  localparam int PIPE       = 3;
  localparam int LONGEST    = (SETTLE_CYCLES > WINDOW) ? SETTLE_CYCLES : WINDOW;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TRIAL_LAST  = TIMER_BITS'(TRIAL_WAIT + PIPE);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW - 1);

  typedef enum logic [2:0] {
    SETTLE = 3'd0,
    TRIAL  = 3'd1,
    COUNT  = 3'd2,
    CLOSED = 3'd3
  } state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [COUNT_BITS-1:0] mark;
  logic                  closed, use_override, lol_last;
  logic [3:0]            band_held;
  logic                  override_last;
  logic [3:0]            override_band_last;
  logic                  override_steady, source_change;
  logic                  recal_request, restart, window_end;

  // The override word crosses bit by bit, so a change of it is taken only
  // once it has read the same on two edges and every bit has arrived.
  assign override_steady = (override == override_last) && (override_band == override_band_last);
  assign source_change   = override_steady &&
                           ((override != use_override) || (override && override_band != band_held));

  // A clk_logic pause during the search spoils its counts, so the sequence
  // starts again. A pause in closed loop only makes the lock requalify.
  assign recal_request = recal_toggle != recal_taken;
  assign restart       = recal_request || source_change ||
                         (auto_recal && lol && !lol_last && closed) ||
                         (stall && !closed);
  assign search_start  = restart;

  // windows
  assign window_end    = (timer == WINDOW_LAST);
  assign count         = edges - mark;
  assign search_window = (state == COUNT)  && window_end;
  assign lock_window   = (state == CLOSED) && window_end;

  assign hold       = !closed;
  assign en         = closed;
  assign state_code = state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= SETTLE;
      timer              <= '0;
      mark               <= '0;
      closed             <= 1'b0;
      use_override       <= 1'b0;
      band_held          <= '0;
      band               <= 4'b1000;
      override_in_use    <= 1'b0;
      override_last      <= 1'b0;
      override_band_last <= '0;
      lol_last           <= 1'b0;
      recal_taken        <= 1'b0;
    end else begin
      lol_last           <= lol;
      override_last      <= override;
      override_band_last <= override_band;
      if (recal_request) recal_taken <= recal_toggle;

      if (restart) begin
        state  <= SETTLE;
        timer  <= '0;
        closed <= 1'b0;
      end else begin
        case (state)
          SETTLE:
            if (timer == SETTLE_LAST) begin
              timer <= '0;
              if (use_override) begin
                state  <= CLOSED;
                closed <= 1'b1;
                mark   <= edges;
              end else begin
                state <= TRIAL;
              end
            end else begin
              timer <= timer + 1'b1;
            end

          TRIAL:
            if (search_done) begin
              state  <= CLOSED;
              closed <= 1'b1;
              mark   <= edges;
              timer  <= '0;
            end else if (timer == TRIAL_LAST) begin
              state <= COUNT;
              mark  <= edges;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end

          COUNT:
            if (window_end) begin
              state <= TRIAL;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end

          CLOSED:
            if (window_end) begin
              mark  <= edges;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end

          default: begin
            state  <= SETTLE;
            timer  <= '0;
            closed <= 1'b0;
          end
        endcase
      end

      // band source, chosen at each restart
      if (restart) begin
        use_override <= override;
        band_held    <= override_band;
      end

      // The band follows a restart by one edge, so it changes only while
      // hold is already asserted.
      band            <= use_override ? band_held : search_band;
      override_in_use <= use_override;
    end

endmodule
