// ==============================================================================
// ducq4_ctrl_tb.sv        control logic closed around a behavioural loop
// ==============================================================================

`timescale 1ns/1fs

module ducq4_ctrl_tb;

  // ------------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------------

  localparam int  TT      = 0;
  localparam int  SLOW    = 1;
  localparam int  FAST    = 2;
  localparam int  SYNTH   = 3;         // tables made by the cases themselves

  localparam real RATIO   = 32.0;
  localparam real TAU     = 300.0;     // ns, closed-loop frequency settling
  localparam real LOCK_BY = 20000.0;   // ns from reset

  localparam int  WINDOW_CYCLES = 128;   // clk_logic cycles a count window
  localparam int  PIPE_CYCLES   = 3;     // count pipeline, edges seen this late
  localparam int  TRIAL_CYCLES  = 10;    // band change to count window, 7 + pipeline
  localparam int  RELOCK        = 4;     // whole windows that requalify lock after lol
  localparam int  SLACK_CYCLES  = 16;    // reset release and state changes, 6 at most in a search

  localparam logic [1:0] CTRL     = 2'd0;
  localparam logic [1:0] BAND_OVR = 2'd1;
  localparam logic [1:0] STATUS   = 2'd2;
  localparam logic [1:0] BAND     = 2'd3;

  localparam logic [2:0] SETTLE = 3'd0;
  localparam logic [2:0] TRIAL  = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] CLOSED = 3'd3;

  // ------------------------------------------------------------------------------
  // Band table
  // ------------------------------------------------------------------------------

  real   table_low  [0:63];
  real   table_mid  [0:63];
  real   table_high [0:63];
  string corner_names [0:2] = '{"tt", "slow", "fast"};

  task automatic load_table(input string path);
    int    file, code, fields, loaded, index;
    string line, name;
    real   low, mid, high;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: band table %s cannot be read", path);
      $finish;
    end

    loaded = 0;
    while ($fgets(line, file) > 0) begin
      fields = $sscanf(line, "%s %b %f %f %f", name, code, low, mid, high);
      if (fields == 5) begin
        index = -1;
        for (int c = 0; c < 3; c++)
          if (name == corner_names[c]) index = 16 * c + code;
        if (index < 0 || code > 15) begin
          $display("error: band table line not understood: %s", line);
          $finish;
        end
        table_low[index]  = low;
        table_mid[index]  = mid;
        table_high[index] = high;
        loaded++;
      end else if (fields > 0 && name.substr(0, 0) != "#") begin
        $display("error: band table line not understood: %s", line);
        $finish;
      end
    end
    $fclose(file);

    if (loaded != 48) begin
      $display("error: band table holds %0d rows, 48 expected", loaded);
      $finish;
    end
  endtask

  // Synthetic bands four counts (62.5 MHz at 125 MHz) apart, given in counts
  // a window at the reference. Whole counts are read exactly by every window.
  task automatic synthetic_table(input real reference_mhz, input real counts_0111,
                                 input real below, input real above);
    real scale, counts;
    scale = reference_mhz / 8000.0;
    for (int code = 0; code < 16; code++) begin
      counts = counts_0111 - 4.0 * (code - 7);
      table_low[16 * SYNTH + code]  = (counts - below) * scale;
      table_mid[16 * SYNTH + code]  = counts * scale;
      table_high[16 * SYNTH + code] = (counts + above) * scale;
    end
  endtask

  // ------------------------------------------------------------------------------
  // Clocks and loop model
  // ------------------------------------------------------------------------------

  int  corner      = TT;
  real ref_mhz     = 125.0;
  bit  ref_running = 1'b1;
  real drift_rate  = 0.0;     // GHz/ns, downward
  real drift       = 0.0;     // GHz
  real f_loop      = 4.0;     // GHz, loop state
  real f_osc       = 4.0;     // GHz, oscillator
  real t_model     = 0.0;
  bit  railed      = 1'b0;
  real fb_start    = 0.0;
  real reg_start   = 0.0;

  logic ref_clk   = 1'b0;
  logic fb        = 1'b0;
  logic clk_logic = 1'b0;
  logic clk_fbh   = 1'b0;
  logic reg_clk   = 1'b0;

  logic       rst_n     = 1'b1;
  logic       reg_we    = 1'b0;
  logic [1:0] reg_addr  = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        hold, en, lock, lol;
  wire  [3:0] band;

  // reference, stopped on request
  always begin : reference
    #(500.0 / ref_mhz);
    if (ref_running) ref_clk = !ref_clk;
  end

  always @(posedge ref_clk) clk_logic <= !clk_logic;
  always @(posedge fb)      clk_fbh   <= !clk_fbh;

  // both edges of clk_fbh, as the device counts them
  int fbh_edges = 0;
  always @(clk_fbh) fbh_edges++;

  always begin : register_clock
    if ($realtime < reg_start) #(reg_start - $realtime);
    #5.0 reg_clk = !reg_clk;
  end

  function automatic int band_index(input logic [3:0] code);
    return 16 * corner + ($isunknown(code) ? 8 : int'(code));
  endfunction

  // The loop pulls its frequency towards 32 times the reference and is
  // clamped at the band's ends, so a band that can't reach the target rails
  // and slips. With the reference stopped, the detector sees only divided
  // edges and pumps the control down to the low end.
  task automatic advance_model();
    real step, low, mid, high, goal;
    int  index;

    step    = $realtime - t_model;
    t_model = $realtime;
    drift   = drift + drift_rate * step;

    index = band_index(band);
    low   = table_low[index]  - drift;
    mid   = table_mid[index]  - drift;
    high  = table_high[index] - drift;

    if (hold !== 1'b0) begin
      f_loop = mid;
    end else begin
      goal   = ref_running ? RATIO * ref_mhz / 1000.0 : low;
      f_loop = goal + (f_loop - goal) * $exp(-step / TAU);
    end

    railed = (f_loop > high) || (f_loop < low);
    f_osc  = (f_loop > high) ? high : (f_loop < low) ? low : f_loop;
  endtask

  // fb toggles every 16 oscillator cycles
  always begin : feedback
    if ($realtime < fb_start) #(fb_start - $realtime);
    advance_model();
    #(16.0 / f_osc) fb = !fb;
  end

  // Every case starts its clocks from low, fb and reg_clk a fixed time after
  // the reference. A window reads the floor or the ceiling of its true count
  // by where the clk_fbh edges fall, so a case must not inherit its clock
  // phases from wherever the case before it ended.
  real fb_delay  = 1.3;   // ns, +fb_delay
  real reg_delay = 2.1;   // ns, +reg_delay

  task automatic restart_clocks();
    fb_start  = $realtime + fb_delay;
    reg_start = $realtime + reg_delay;
    disable reference;
    disable feedback;
    disable register_clock;
    ref_clk   = 1'b0;
    clk_logic = 1'b0;
    fb        = 1'b0;
    clk_fbh   = 1'b0;
    reg_clk   = 1'b0;
  endtask

  // ------------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------------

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

  // ------------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------------

  real        t_release, t_settled, t_close, t_lock, t_lol, t_hold, t_rail;
  int         hold_rises;
  logic [3:0] band_log [0:63];
  real        band_time [0:63];
  int         band_changes;

  always @(negedge hold) t_close = $realtime;
  always @(dut.state_code) if (dut.state_code == TRIAL && t_settled < 0) t_settled = $realtime;
  always @(posedge lock) if (t_lock < 0) t_lock = $realtime;
  always @(posedge lol)  if (t_lol  < 0) t_lol  = $realtime;
  always @(posedge railed) if (t_rail < 0) t_rail = $realtime;

  always @(lock or lol)
    if (lock === 1'b1 && lol === 1'b1) check(1'b0, "lock and lol never high together");

  always @(posedge hold) begin
    t_hold = $realtime;
    hold_rises++;
  end

  always @(band)
    if (band_changes < 64) begin
      band_log[band_changes]  = band;
      band_time[band_changes] = $realtime;
      band_changes++;
    end

  // last move of any output to the core or flag
  real t_outputs = 0.0;
  always @(band or hold or en or lock or lol) t_outputs = $realtime;

  // Sampled in mid-cycle, so a band change on the edge that opens the loop
  // is caught. The search's chosen band arrives on the edge that closes the
  // loop, which is allowed. Reset moves both at once and is left out.
  logic [3:0] band_sampled;
  logic       en_sampled, rst_sampled;
  always @(negedge clk_logic) begin
    if (rst_n === 1'b1 && rst_sampled === 1'b1) begin
      if (hold !== !en) check(1'b0, "hold and en complementary");
      if (band !== band_sampled && en_sampled === 1'b1)
        check(1'b0, $sformatf("band never changes in closed loop (%b to %b)", band_sampled, band));
      // A register read can't resolve one cycle, so these are taken at the source.
      if ((dut.cal_done === 1'b1 || dut.cal_fail === 1'b1) && en !== 1'b1)
        check(1'b0, "cal_done and cal_fail only with the loop closed");
    end
    band_sampled = band;
    en_sampled   = en;
    rst_sampled  = rst_n;
  end

  task automatic clear_monitors();
    t_settled    = -1.0;
    t_close      = -1.0;
    t_lock       = -1.0;
    t_lol        = -1.0;
    t_hold       = -1.0;
    t_rail       = -1.0;
    hold_rises   = 0;
    band_changes = 0;
  endtask

  // ------------------------------------------------------------------------------
  // Checks and register access
  // ------------------------------------------------------------------------------

  int    failures = 0;
  string case_name;
  int    settle_cycles, window;   // read from the device

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic reg_write(input logic [1:0] addr, input logic [7:0] data);
    @(posedge reg_clk);
    #1.0;
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge reg_clk);
    #1.0;
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [1:0] addr, output logic [7:0] data);
    @(posedge reg_clk);
    #1.0;
    reg_addr = addr;
    #1.0;
    data = reg_rdata;
  endtask

  function automatic real cycle_ns();
    return 2000.0 / ref_mhz;
  endfunction

  function automatic real target_ghz();
    return RATIO * ref_mhz / 1000.0;
  endfunction

  function automatic real count_ghz();
    return ref_mhz / 8000.0;
  endfunction

  function automatic real vmid_ghz(input logic [3:0] code);
    return table_mid[band_index(code)];
  endfunction

  // A band passes when it lies within half the step to its neighbour on the
  // target's side plus one count, the search's own residual. An end band
  // with the target beyond it passes here and is judged by cal_fail.
  function automatic bit band_right(input logic [3:0] code);
    real f, neighbour;
    f = vmid_ghz(code);
    if (f > target_ghz()) begin
      if (code == 4'b1111) return 1'b1;
      neighbour = vmid_ghz(code + 4'd1);
    end else begin
      if (code == 4'b0000) return 1'b1;
      neighbour = vmid_ghz(code - 4'd1);
    end
    return ((f > target_ghz()) ? f - target_ghz() : target_ghz() - f)
           <= ((f > neighbour) ? f - neighbour : neighbour - f) / 2.0 + count_ghz();
  endfunction

  // Counts lost or gained by the first window after closing on a band. The
  // loop model pulls the frequency and keeps no phase, so the offset at vmid
  // is summed over the pipeline cycles before closing and the settling
  // after it, and never won back.
  function automatic real closing_counts(input logic [3:0] code);
    real offset, span;
    offset = vmid_ghz(code) - target_ghz();
    span   = PIPE_CYCLES * cycle_ns() +
             TAU * (1.0 - $exp(-(window - PIPE_CYCLES) * cycle_ns() / TAU));
    return ((offset > 0.0) ? offset : -offset) * span / RATIO;
  endfunction

  // Lock rises two windows after closing when the first window reads within
  // one count. A band that costs a count or more can read two out there,
  // by where the clk_fbh edges fall, and lock then comes RELOCK windows
  // after that lol.
  function automatic int first_lock_windows(input logic [3:0] code);
    return (closing_counts(code) < 1.0) ? 2 : 1 + RELOCK;
  endfunction

  task automatic start_case(input string name, input int corner_index, input real reference_mhz);
    case_name   = name;
    rst_n       = 1'b0;
    reg_we      = 1'b0;
    reg_addr    = CTRL;
    ref_running = 1'b1;
    drift_rate  = 0.0;
    drift       = 0.0;
    corner      = corner_index;
    ref_mhz     = reference_mhz;
    restart_clocks();
    #200.0;
    clear_monitors();
    rst_n     = 1'b1;
    t_release = $realtime;
    #100.0;
    check(hold === 1'b1 && en === 1'b0 && band === 4'b1000 && lock === 1'b0 && lol === 1'b0,
          "hold high, en low, band 1000 and flags low after reset");
  endtask

  task automatic wait_lock(input real limit_ns);
    real deadline;
    deadline = $realtime + limit_ns;
    while (lock !== 1'b1 && $realtime < deadline) #10.0;
  endtask

  task automatic wait_lol(input real limit_ns);
    real deadline;
    deadline = $realtime + limit_ns;
    while (lol !== 1'b1 && $realtime < deadline) #10.0;
  endtask

  task automatic wait_state(input logic [2:0] state, input real limit_ns, output bit seen);
    real        deadline;
    logic [7:0] data;
    deadline = $realtime + limit_ns;
    seen     = 1'b0;
    while (!seen && $realtime < deadline) begin
      reg_read(STATUS, data);
      seen = (data[6:4] == state);
    end
  endtask

  task automatic report(input string what);
    string settled, locked;
    if (t_settled < 0) settled = "none";
    else               settled = $sformatf("%5.2f us", (t_settled - t_release) / 1000.0);
    if (t_lock < 0)    locked  = "none";
    else               locked  = $sformatf("%5.2f us", (t_lock - t_release) / 1000.0);
    $display("case %-24s band %b  %5.3f GHz at vmid  target %5.3f GHz  settled %s  closed %5.2f us  lock %s%s",
             case_name, band, vmid_ghz(band), target_ghz(), settled,
             (t_close - t_release) / 1000.0, locked, what);
  endtask

  // Status reaches reg_clk through two flops, so it is read 50 ns after lock.
  task automatic check_locked_status(input bit fail_expected);
    logic [7:0] data;
    #50.0;
    reg_read(STATUS, data);
    check(data[0] == 1'b1,           "STATUS lock bit reads 1");
    check(data[1] == 1'b0,           "STATUS lol bit reads 0");
    check(data[2] == 1'b1,           "STATUS cal_done reads 1");
    check(data[3] == fail_expected,  "STATUS cal_fail reads as expected");
    check(data[6:4] == CLOSED,       "STATUS state reads closed");
    reg_read(BAND, data);
    check(data[3:0] == band,         "BAND register reads the band in use");
  endtask

  // ------------------------------------------------------------------------------
  // Status against the core
  // ------------------------------------------------------------------------------

  localparam int SOURCE_ANY      = 0;   // restart pending, either band source
  localparam int SOURCE_SEARCH   = 1;
  localparam int SOURCE_OVERRIDE = 2;

  int         source = SOURCE_ANY;
  logic [3:0] override_word;
  int         status_reads, wrong_reads;
  string      first_wrong;

  task automatic clear_status();
    source       = SOURCE_ANY;
    status_reads = 0;
    wrong_reads  = 0;
    first_wrong  = "";
  endtask

  // One read of STATUS and one of BAND, judged against the core's outputs.
  // Status reaches reg_clk through two flops, so a pair is judged only when
  // the outputs have held for 40 ns before it and through it.
  task automatic status_read(output logic [7:0] status, output logic [7:0] word);
    real   t_read;
    string wrong;
    t_read = $realtime;
    reg_read(STATUS, status);
    reg_read(BAND, word);
    if (t_outputs > t_read - 40.0) return;

    wrong = "";
    if (status[0] !== lock || status[1] !== lol)
      wrong = "lock and lol";
    else if (status[7] !== 1'b0 || status[6:4] > CLOSED || (status[6:4] == CLOSED) != (en === 1'b1))
      wrong = "state closed exactly while en is high";
    else if (status[2] === 1'b1 && en !== 1'b1)
      wrong = "cal_done only with the loop closed";
    else if (status[3] === 1'b1 && status[2] !== 1'b1)
      wrong = "cal_fail only with cal_done";
    else if (word !== {4'd0, band})
      wrong = "BAND reads the band at the core";
    else if (source == SOURCE_SEARCH && en === 1'b1 && status[3:2] !== 2'b01)
      wrong = "cal_done with the searched band in use";
    else if (source == SOURCE_OVERRIDE && (status[3:2] !== 2'b00 || band !== override_word))
      wrong = "override band in use, cal_done and cal_fail low";

    status_reads++;
    if (wrong != "") begin
      if (wrong_reads == 0)
        first_wrong = $sformatf("%s (%0.1f ns: STATUS %b BAND %b, core band %b hold %b en %b)",
                                wrong, t_read, status, word, band, hold, en);
      wrong_reads++;
    end
  endtask

  task automatic poll_for(input real duration);
    real        deadline;
    logic [7:0] status, word;
    deadline = $realtime + duration;
    while ($realtime < deadline) status_read(status, word);
  endtask

  task automatic poll_band(input logic [3:0] code, input real limit_ns);
    real        deadline;
    logic [7:0] status, word;
    deadline = $realtime + limit_ns;
    while (band !== code && $realtime < deadline) status_read(status, word);
  endtask

  task automatic poll_lock(input real limit_ns);
    real        deadline;
    logic [7:0] status, word;
    deadline = $realtime + limit_ns;
    while (lock !== 1'b1 && $realtime < deadline) status_read(status, word);
  endtask

  task automatic check_status_reads();
    check(status_reads > 100 && wrong_reads == 0,
          $sformatf("STATUS and BAND agree with the core on every read, %0d of %0d wrong %s",
                    wrong_reads, status_reads, first_wrong));
  endtask

  // Nothing written may restart the sequence, and the lock must hold.
  task automatic check_no_restart(input string what);
    int         rises;
    logic [3:0] code;
    logic [7:0] data;
    rises = hold_rises;
    code  = band;
    poll_for(1000.0);
    check(hold_rises == rises && band === code && lock === 1'b1, {what, " restarts nothing"});
    reg_read(CTRL, data);
    check(data[1] == 1'b0, {what, " leaves CTRL busy low"});
  endtask

  // A restart taken from a write in closed loop: hold rises on the fourth
  // clk_logic edge after the write (two synchronizer flops, one edge that
  // sees the word steady, then the restart), the band moves one edge later
  // and the settle wait follows.
  task automatic check_restart_in_lock(input real t_write, input logic [3:0] code, input int rises);
    real        t_band;
    logic [7:0] status, word;
    poll_band(code, 1000.0);
    t_band = $realtime;
    for (int i = 0; i < band_changes; i++)
      if (band_time[i] > t_write) t_band = band_time[i];
    check(band === code && hold_rises == rises + 1, $sformatf("one restart onto band %b", code));
    check(t_hold - t_write >= 3.0 * cycle_ns() - 1.0 && t_hold - t_write <= 4.0 * cycle_ns(),
          $sformatf("hold high on the fourth clk_logic edge after the write (%4.1f ns)", t_hold - t_write));
    check(t_band - t_hold > cycle_ns() - 0.5 && t_band - t_hold < cycle_ns() + 0.5,
          "band changed one edge after hold");
    check(lock === 1'b0 && en === 1'b0, "lock and en low with hold");
    #50.0;
    status_read(status, word);
    check(status[6:4] == SETTLE && status[3:2] == 2'b00 && word[3:0] == code,
          "STATUS reads the settle wait without cal_done, BAND the new band");
  endtask

  // closed on the override band one settle wait after its band change
  task automatic check_override_lock(input logic [3:0] code, input real t_band);
    int         windows;
    real        window_ns, locked;
    logic [7:0] data;
    windows   = first_lock_windows(code);
    window_ns = window * cycle_ns();
    t_lock    = -1.0;
    t_lol     = -1.0;
    poll_lock(settle_cycles * cycle_ns() + (windows + 1) * window_ns);
    check(t_close - t_band > (settle_cycles - 1) * cycle_ns() - 0.5 &&
          t_close - t_band < (settle_cycles - 1) * cycle_ns() + 0.5,
          $sformatf("closed one settle wait after the band change (%0.1f cycles)",
                    (t_close - t_band) / cycle_ns()));
    locked = (t_lock - t_close) / window_ns;
    check(t_lock > 0 && band === code, $sformatf("lock on the override band %b", code));
    check(t_lock > 0 && ((locked > 1.9 && locked < 2.1 && t_lol < 0) ||
                         (windows > 2 && locked > windows - 0.1 && locked < windows + 0.1 &&
                          t_lol > t_close && t_lol - t_close < 1.1 * window_ns)),
          $sformatf("lock two windows after closing, or %0d after a lol in the first (%4.2f windows, %4.2f counts at closing)",
                    windows, locked, closing_counts(code)));
    #50.0;
    reg_read(STATUS, data);
    check(data[3:0] == 4'b0001 && data[6:4] == CLOSED,
          "STATUS reads lock, closed, and cal_done and cal_fail low");
    reg_read(BAND, data);
    check(data == {4'd0, code}, "BAND reads the override band");
    reg_read(CTRL, data);
    check(data == 8'h01, "CTRL reads the override set and not busy");
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------

  // search and lock from reset
  task automatic case_search(input string name, input int corner_index, input real reference_mhz);
    start_case(name, corner_index, reference_mhz);
    wait_lock(LOCK_BY + 5000.0);
    check(t_lock > 0 && t_lock - t_release <= LOCK_BY, "lock within 20 us of reset");
    check(band_right(band),                              "band within half a step plus one count");
    check(hold === 1'b0 && en === 1'b1,                  "loop closed");
    check(lol === 1'b0,                                  "lol low");
    check(t_close - t_release >= (settle_cycles + 4 * window) * cycle_ns(),
          "settle wait and four windows before closing");
    check_locked_status(1'b0);
    report("");

    // still locked two windows on
    #(2.0 * window * cycle_ns());
    check(lock === 1'b1 && lol === 1'b0, "lock held two windows on");
  endtask

  // target halfway between the two bands around 4.0 GHz
  task automatic case_midpoint(input string name, input int corner_index);
    int  code;
    real middle;
    corner = corner_index;
    code   = 0;
    while (code < 14 && table_mid[16 * corner_index + code + 1] > 4.0) code++;
    middle = (table_mid[16 * corner_index + code] + table_mid[16 * corner_index + code + 1]) / 2.0;

    start_case(name, corner_index, middle * 1000.0 / RATIO);
    wait_lock(LOCK_BY + 5000.0);
    check(t_lock > 0 && t_lock - t_release <= LOCK_BY, "lock within 20 us of reset");
    check(band == 4'(code) || band == 4'(code + 1),      "one of the two bands around the target");
    check(band_right(band),                              "band within half a step plus one count");
    check_locked_status(1'b0);
    report("");
  endtask

  // target above band 0001, so band 0000 needs a fifth window
  task automatic case_all_rejected();
    int  zero_at;
    bit  order;
    start_case("all_bits_rejected", TT, 140.0);
    wait_lock(LOCK_BY + 5000.0);

    order = band_changes >= 4 && band_log[0] == 4'b0100 && band_log[1] == 4'b0010 &&
            band_log[2] == 4'b0001 && band_log[3] == 4'b0000;
    check(order, "trials 0100, 0010, 0001 then 0000");
    zero_at = -1;
    for (int i = band_changes - 1; i >= 0; i--)
      if (band_log[i] == 4'b0000 && zero_at < 0) zero_at = i;
    check(zero_at >= 0 && t_close - band_time[zero_at] >= window * cycle_ns(),
          "band 0000 counted for a whole window before closing");
    check(band == 4'b0000,                               "band 0000 chosen");
    check(t_lock > 0 && t_lock - t_release <= LOCK_BY, "lock within 20 us of reset");
    check_locked_status(1'b0);
    report("");
  endtask

  // target out of reach at either end
  task automatic case_cal_fail_high();
    logic [7:0] data;
    start_case("cal_fail_above_0000", TT, 150.0);
    wait_lol(LOCK_BY + 5000.0);
    check(band == 4'b0000,                "band 0000 kept");
    check(hold === 1'b0 && en === 1'b1,   "loop closed anyway");
    check(lol === 1'b1 && lock === 1'b0,  "railed loop flags lol");
    check(railed,                         "loop model railed");
    reg_read(STATUS, data);
    check(data[2] == 1'b1,                "cal_done set");
    check(data[3] == 1'b1,                "cal_fail set");
    report("  cal_fail");
  endtask

  // 110.9375 MHz is below the reference range, so the 20 us row does not
  // hold. Band 1111 closes 118 MHz above the target, which costs 1.30
  // counts in the first window, so lock can wait for a lol and four more
  // windows: 220 + 4 x 138 + 5 x 128 = 1412 cycles and the slack, 25.74 us
  // at 18.03 ns a cycle.
  task automatic case_cal_fail_low();
    real budget;
    start_case("cal_fail_below_1111", TT, 110.9375);
    budget = (settle_cycles + 4 * (TRIAL_CYCLES + window) + first_lock_windows(4'b1111) * window +
              SLACK_CYCLES) * cycle_ns();
    wait_lock(t_release + budget - $realtime);
    check(band == 4'b1111,                "band 1111 kept");
    check(hold === 1'b0 && en === 1'b1,   "loop closed anyway");
    check(t_lock > 0,                     $sformatf("band 1111 reaches the target and locks within %5.2f us",
                                                    budget / 1000.0));
    check_locked_status(1'b1);
    report("  cal_fail");
  endtask

  // band override, no search
  task automatic case_override();
    real        t_write;
    bit         other;
    logic [7:0] data;
    start_case("band_override", TT, 125.0);
    #1000.0;
    reg_write(BAND_OVR, 8'h07);
    reg_write(CTRL, 8'h03);
    t_write = $realtime;
    wait_lock((settle_cycles + SLACK_CYCLES + (first_lock_windows(4'b0111) + 1) * window) * cycle_ns());

    check(t_close - t_write >= settle_cycles * cycle_ns() &&
          t_close - t_write <= (settle_cycles + 10) * cycle_ns(), "closed one settle wait after the write");
    other = 1'b0;
    for (int i = 0; i < band_changes; i++)
      if (band_time[i] > t_write + 500.0 && band_log[i] != 4'b0111) other = 1'b1;
    check(!other && band == 4'b0111,     "only the override band after the write");
    check(t_lock > 0,                    "lock in the override band");
    reg_read(STATUS, data);
    check(data[2] == 1'b0,               "cal_done stays low without a search");
    reg_read(CTRL, data);
    check(data == 8'h01,                 "CTRL reads override set and not busy");
    report("");
  endtask

  // Override enabled alone in the second count window of a search. At
  // 125 MHz the search tries 1000, 0100, 0110 and 0111, never 1001.
  task automatic case_override_in_search();
    real        t_write, t_band;
    bit         seen, restarted;
    logic [7:0] status, word, data;
    start_case("override_set_in_search", TT, 125.0);
    clear_status();
    source = SOURCE_SEARCH;
    wait_state(COUNT, (settle_cycles + TRIAL_CYCLES + SLACK_CYCLES) * cycle_ns(), seen);
    wait_state(TRIAL, 4000.0, seen);
    wait_state(COUNT, 4000.0, seen);
    check(seen && hold === 1'b1 && band !== 4'b1000, "second count window reached");

    // BAND_OVR alone
    reg_write(BAND_OVR, 8'h09);
    reg_read(CTRL, data);
    check(data == 8'h00, "CTRL not busy after BAND_OVR alone");
    restarted = 1'b0;
    t_write   = $realtime;
    while ($realtime < t_write + 1000.0) begin
      status_read(status, word);
      if (status[6:4] == SETTLE || band === 4'b1000 || band === 4'b1001) restarted = 1'b1;
    end
    check(!restarted, "BAND_OVR alone leaves the search running");

    // enable alone
    reg_write(CTRL, 8'h01);
    t_write = $realtime;
    source  = SOURCE_ANY;
    reg_read(CTRL, data);
    check(data == 8'h03, "CTRL reads the override set and busy");
    poll_band(4'b1001, 1000.0);
    t_band = band_time[band_changes - 1];
    check(band === 4'b1001 && hold === 1'b1 && en === 1'b0, "override band driven with hold high");
    check(t_band - t_write >= 4.0 * cycle_ns() - 1.0 && t_band - t_write <= 5.0 * cycle_ns(),
          $sformatf("band changed on the fifth clk_logic edge after the write (%4.1f ns)",
                    t_band - t_write));
    source        = SOURCE_OVERRIDE;
    override_word = 4'b1001;

    // busy clears only once the band is in use
    reg_read(CTRL, data);
    while (data[1] == 1'b1 && $realtime < t_write + 1000.0) reg_read(CTRL, data);
    check(data == 8'h01, "CTRL busy clears once the override band is in use");
    #50.0;
    status_read(status, word);
    check(status[6:4] == SETTLE && status[3:2] == 2'b00 && word == 8'h09,
          "STATUS reads the settle wait without cal_done, BAND the override band");

    check_override_lock(4'b1001, t_band);
    for (int i = 0; i < band_changes; i++)
      if (band_time[i] > t_band) check(1'b0, "no band but the override after the change");

    // unchanged words
    reg_write(CTRL, 8'h01);
    check_no_restart("CTRL rewritten unchanged");
    reg_write(BAND_OVR, 8'h09);
    check_no_restart("BAND_OVR rewritten unchanged");
    check_status_reads();
    report($sformatf("  override band %4.1f ns after the write, closed %5.1f cycles after that",
                     t_band - t_write, (t_close - t_band) / cycle_ns()));
  endtask

  // Override enabled alone in lock, then BAND_OVR changed under it.
  task automatic case_override_in_lock();
    real        t_write, t_band;
    int         rises;
    logic [3:0] searched;
    logic [7:0] data;
    start_case("override_set_in_lock", TT, 125.0);
    clear_status();
    source = SOURCE_SEARCH;
    poll_lock(LOCK_BY + 5000.0);
    check(lock === 1'b1 && band_right(band), "locked on the searched band");
    searched = band;

    // BAND_OVR alone
    reg_write(BAND_OVR, 8'h09);
    check_no_restart("BAND_OVR with the override disabled");

    // enable alone
    rises = hold_rises;
    reg_write(CTRL, 8'h01);
    t_write = $realtime;
    source  = SOURCE_ANY;
    reg_read(CTRL, data);
    check(data == 8'h03, "CTRL reads the override set and busy");
    check_restart_in_lock(t_write, 4'b1001, rises);
    t_band        = band_time[band_changes - 1];
    source        = SOURCE_OVERRIDE;
    override_word = 4'b1001;
    check_override_lock(4'b1001, t_band);

    // new band under the override
    rises = hold_rises;
    reg_write(BAND_OVR, 8'h0a);
    t_write = $realtime;
    source  = SOURCE_ANY;
    reg_read(CTRL, data);
    check(data == 8'h03, "CTRL reads busy after a new BAND_OVR");
    check_restart_in_lock(t_write, 4'b1010, rises);
    t_band        = band_time[band_changes - 1];
    source        = SOURCE_OVERRIDE;
    override_word = 4'b1010;
    check_override_lock(4'b1010, t_band);

    check_status_reads();
    $display("case %-24s band %b from %b  closed %6.1f cycles after the band change  lock %5.2f us after it",
             case_name, band, searched, (t_close - t_band) / cycle_ns(), (t_lock - t_band) / 1000.0);
  endtask

  // Override enabled alone in the settle wait after reset, then cleared
  // alone in lock, which must run a whole search.
  task automatic case_override_cleared();
    real        t_write, t_band, t_restart;
    int         rises;
    bit         searched;
    logic [7:0] data;
    start_case("override_cleared_in_lock", TT, 125.0);
    clear_status();
    poll_for(500.0);
    reg_write(BAND_OVR, 8'h09);
    reg_write(CTRL, 8'h01);
    t_write = $realtime;
    poll_band(4'b1001, 1000.0);
    t_band = band_time[band_changes - 1];
    check(band === 4'b1001 && t_band - t_write <= 5.0 * cycle_ns(),
          "override band within five clk_logic edges of the write in the settle wait");
    source        = SOURCE_OVERRIDE;
    override_word = 4'b1001;
    check_override_lock(4'b1001, t_band);

    // cleared alone
    rises = hold_rises;
    reg_write(CTRL, 8'h00);
    t_write = $realtime;
    source  = SOURCE_ANY;
    reg_read(CTRL, data);
    check(data == 8'h02, "CTRL reads the override clear and busy");
    check_restart_in_lock(t_write, 4'b1000, rises);
    t_restart = t_hold;
    source    = SOURCE_SEARCH;

    t_lock = -1.0;
    poll_lock(LOCK_BY + 5000.0);
    searched = 1'b0;
    for (int i = 0; i < band_changes; i++)
      if (band_time[i] > t_restart && band_log[i] == 4'b0100) searched = 1'b1;
    check(searched,                                    "search run after the override was cleared");
    check(t_close - t_restart >= (settle_cycles + 4 * window) * cycle_ns(),
          "settle wait and four windows before closing");
    check(t_lock > 0 && t_lock - t_restart <= LOCK_BY, "lock within 20 us of the restart");
    check(band_right(band),                            "band within half a step plus one count");
    check_locked_status(1'b0);
    reg_read(CTRL, data);
    check(data == 8'h00,                               "CTRL reads the override clear and not busy");
    check_status_reads();
    $display("case %-24s band %b  closed %5.2f us after the restart  lock %5.2f us after it",
             case_name, band, (t_close - t_restart) / 1000.0, (t_lock - t_restart) / 1000.0);
  endtask

  // recalibrate while locked
  task automatic case_recalibrate();
    real        t_write;
    logic [3:0] first_band;
    logic [7:0] data;
    bit         searched;
    start_case("recalibrate_locked", FAST, 125.0);
    wait_lock(LOCK_BY + 5000.0);
    check(lock === 1'b1, "locked before the write");
    first_band = band;

    reg_write(CTRL, 8'h02);
    t_write = $realtime;
    reg_read(CTRL, data);
    check(data[1] == 1'b1, "busy reads back after the write");
    t_lock = -1.0;
    #500.0;
    check(hold === 1'b1 && en === 1'b0, "hold high and en low after the request");
    check(lock === 1'b0,                "lock low after the request");
    reg_read(CTRL, data);
    check(data[1] == 1'b0,              "busy clear once taken");
    reg_read(STATUS, data);
    check(data[2] == 1'b0,              "cal_done cleared by the restart");

    wait_lock(LOCK_BY + 5000.0);
    searched = 1'b0;
    for (int i = 0; i < band_changes; i++)
      if (band_time[i] > t_write && band_log[i] == 4'b1000) searched = 1'b1;
    check(searched,                     "search restarted from band 1000");

    // Bands 1010 and 1011 at fast read 257.9 and 255.1 counts, both within
    // half their step plus one count of 256. Either can win by where the
    // clk_fbh edges fall in each window, so the rerun need not repeat the
    // first choice.
    check(band_right(first_band),       "first band within half a step plus one count");
    check(band_right(band),             "band within half a step plus one count");
    check(t_lock > 0 && t_lock - t_write <= LOCK_BY, "lock within 20 us of the write");
    report($sformatf("  first band %b", first_band));
  endtask

  // reset in the middle of the search
  task automatic case_reset_in_search();
    start_case("reset_in_search", TT, 125.0);
    #(t_release + (settle_cycles + 2 * TRIAL_CYCLES + window + window / 2) * cycle_ns() - $realtime);
    check(hold === 1'b1 && band != 4'b1000, "second trial under way before the reset");
    rst_n = 1'b0;
    #1.0;
    check(hold === 1'b1 && en === 1'b0 && band === 4'b1000 && lock === 1'b0 && lol === 1'b0,
          "outputs at their reset values while reset is low");
    #40.0;
    clear_monitors();
    rst_n     = 1'b1;
    t_release = $realtime;
    wait_lock(LOCK_BY + 5000.0);
    check(t_lock > 0 && t_lock - t_release <= LOCK_BY, "lock within 20 us of the second release");
    check(band_right(band),                              "band within half a step plus one count");
    report("");
  endtask

  // Band 1100 at tt ends at 3.958 GHz, 10 MHz short of 3.968 GHz, so the
  // loop slips about 0.64 count a window. From a restart the total is at
  // least floor(n * slip) counts out after n windows, so lock can come back
  // between slips only while RELOCK * slip stays under two counts, and the
  // total must then bring lol back within four windows.
  task automatic case_railed(input bit auto_recal);
    int  rises, spells;
    real deadline, lock_since, longest, slip;
    start_case(auto_recal ? "railed_short_auto" : "railed_short", TT, 124.0);
    #500.0;
    reg_write(BAND_OVR, 8'h0c);
    reg_write(CTRL, auto_recal ? 8'h07 : 8'h03);
    rises = hold_rises;
    wait_lol(20000.0);
    check(railed,                                  "loop model railed 10 MHz short");
    check(t_lol > 0 && t_lol - t_close <= 14000.0, "lol within 14 us of closing");
    #10.0;
    check(lock === 1'b0,                           "lock low with lol");

    if (auto_recal) begin
      #500.0;
      check(hold === 1'b1 && t_hold > t_lol,       "recalibration started on lol");
      $display("case %-24s band %b  lol %6.2f us after closing  recalibration %5.2f us after lol",
               case_name, band, (t_lol - t_close) / 1000.0, (t_hold - t_lol) / 1000.0);
    end else begin
      spells     = 0;
      lock_since = -1.0;
      longest    = 0.0;
      deadline   = $realtime + 30000.0;
      while ($realtime < deadline) begin
        @(posedge clk_logic);
        if (lock === 1'b1 && lock_since < 0) lock_since = $realtime;
        if (lock !== 1'b1 && lock_since >= 0) begin
          if ($realtime - lock_since > longest) longest = $realtime - lock_since;
          lock_since = -1.0;
          spells++;
        end
      end
      if (lock_since >= 0 && $realtime - lock_since > longest) longest = $realtime - lock_since;
      if (lock_since >= 0) spells++;
      slip = (target_ghz() - table_high[band_index(band)]) / count_ghz();
      if (RELOCK * slip >= 2.0)
        check(spells == 0, $sformatf("no lock after lol at a slip of %4.2f count a window", slip));
      else
        check(longest <= 4.0 * window * cycle_ns(), "slip flagged within four windows of any lock");
      check(hold === 1'b0 && hold_rises == rises, "no recalibration without CTRL bit 2");
      $display("case %-24s band %b  lol %6.2f us after closing  %0d lock spells over 30 us, longest %4.2f us",
               case_name, band, (t_lol - t_close) / 1000.0, spells, longest / 1000.0);
    end
  endtask

  // reference stopped for 1 us
  task automatic case_reference_stop();
    real t_stop, t_restart;
    int  rises;
    start_case("reference_stopped", TT, 125.0);
    wait_lock(LOCK_BY + 5000.0);
    check(lock === 1'b1, "locked before the stop");
    rises = hold_rises;

    t_stop      = $realtime;
    ref_running = 1'b0;
    #500.0;
    check(lol === 1'b1 && lock === 1'b0, "lol high and lock low 0.5 us into the stop");
    #450.0;
    check(lol === 1'b1 && lock === 1'b0, "lol held while stopped");
    #50.0;
    ref_running = 1'b1;
    t_restart   = $realtime;
    t_lock      = -1.0;
    #200.0;
    check(lol === 1'b1, "lol held as the reference returns");
    wait_lock((RELOCK + 3) * WINDOW_CYCLES * cycle_ns());
    check(t_lock > 0 && t_lock - t_restart >= RELOCK * WINDOW_CYCLES * cycle_ns(),
          "lock requalified over whole windows after the restart");
    check(t_lock > 0 && t_lock - t_restart <= (RELOCK + 2) * WINDOW_CYCLES * cycle_ns(),
          "lock again within two windows more than the requalification");
    #10.0;
    check(lol === 1'b0,                  "lol cleared with lock");
    check(hold_rises == rises,           "lock requalified without a rerun");
    $display("case %-24s band %b  lol %6.3f us after the stop  lock %6.2f us after the restart",
             case_name, band, (t_lol - t_stop) / 1000.0, (t_lock - t_restart) / 1000.0);
  endtask

  // Reference stopped for 1 us in the first count window, whose band is
  // rejected at 125 MHz. The count of a window that spans the stop reads
  // fast, so a search carried on would keep the bit and end a band off.
  task automatic case_reference_stop_in_search();
    real        t_restart;
    logic [7:0] data;
    start_case("reference_stopped_search", TT, 125.0);
    #(t_release + (settle_cycles + TRIAL_CYCLES + window / 8) * cycle_ns() - $realtime);
    reg_read(STATUS, data);
    check(data[6:4] == COUNT && band === 4'b1000, "first count window open before the stop");
    ref_running = 1'b0;
    #500.0;
    check(lol === 1'b1 && lock === 1'b0, "lol high and lock low 0.5 us into the stop");
    #500.0;
    ref_running = 1'b1;
    t_restart   = $realtime;
    t_lock      = -1.0;
    wait_lock(LOCK_BY + 5000.0);
    check(t_lock > 0 && t_lock - t_restart <= LOCK_BY, "search rerun and lock within 20 us of the restart");
    check(band_right(band),                              "band within half a step plus one count");
    #10.0;
    check(lol === 1'b0,                                  "lol cleared with lock");
    $display("case %-24s band %b  lock %5.2f us after the restart",
             case_name, band, (t_lock - t_restart) / 1000.0);
  endtask

  // frozen band drifting down at 40 MHz/us until the loop rails
  task automatic case_drift();
    real t_drift;
    start_case("band_drift", TT, 125.0);
    wait_lock(LOCK_BY + 5000.0);
    check(lock === 1'b1, "locked before the drift");
    t_drift    = $realtime;
    t_lol      = -1.0;
    t_rail     = -1.0;
    drift_rate = 40.0e-6;
    wait_lol(15000.0);
    check(t_rail > 0,                           "loop model railed");
    check(t_lol > 0 && t_lol >= t_rail,         "no lol while the band still reaches");
    check(t_lol > 0 && t_lol - t_rail <= 5000.0, "lol within 5 us of railing");
    #10.0;
    check(lock === 1'b0,                        "lock low with lol");
    $display("case %-24s band %b  rail %6.2f us after drift start  lol %6.2f us after the rail",
             case_name, band, (t_rail - t_drift) / 1000.0, (t_lol - t_rail) / 1000.0);
    drift_rate = 0.0;
  endtask

  // recalibrate writes at 100 MHz, each during a count window
  task automatic case_register_writes(input string name, input real reference_mhz);
    real        t_write, deadline;
    bit         seen;
    logic [7:0] data;
    start_case(name, TT, reference_mhz);
    for (int i = 0; i < 8; i++) begin
      wait_state(COUNT, (settle_cycles + TRIAL_CYCLES + SLACK_CYCLES) * cycle_ns(), seen);
      check(seen, $sformatf("write %0d: count window reached", i));
      repeat ((5 * i) % 7) @(posedge reg_clk);
      reg_write(CTRL, 8'h02);
      t_write = $realtime;
      // the last write is repeated while busy, which must not cancel it
      if (i == 7) reg_write(CTRL, 8'h02);
      reg_read(CTRL, data);
      check(data[1] == 1'b1, $sformatf("write %0d: busy reads back", i));

      deadline = $realtime + 1000.0;
      while (data[1] == 1'b1 && $realtime < deadline) reg_read(CTRL, data);
      check(data[1] == 1'b0, $sformatf("write %0d: taken within 1 us", i));
      reg_read(STATUS, data);
      check(data[6:4] == SETTLE, $sformatf("write %0d: sequence restarted", i));
    end
    t_lock = -1.0;
    wait_lock(LOCK_BY + 5000.0);
    check(t_lock > 0 && t_lock - t_write <= LOCK_BY, "lock within 20 us of the last write");
    check(band_right(band),                            "band within half a step plus one count");
    $display("case %-24s band %b  8 writes taken  lock %6.2f us after the last",
             case_name, band, (t_lock - t_write) / 1000.0);
  endtask

  // STATUS polled through a search. Each count window must open ten cycles
  // after its band change and last one window. Reads lag the state by 10 to
  // 32 ns and never lead it, so a band change can show before the read that
  // closes the previous window.
  task automatic case_trial_timing();
    logic [7:0] data;
    logic [2:0] state, last;
    real        t_open, t_shut, t_band, delay, length, shortest;
    int         windows;
    start_case("trial_timing", TT, 125.0);
    last     = SETTLE;
    windows  = 0;
    t_open   = -1.0;
    t_shut   = t_release;
    shortest = 1.0e9;
    while (hold === 1'b1 && $realtime < t_release + LOCK_BY) begin
      reg_read(STATUS, data);
      state = data[6:4];

      if (state == COUNT && last != COUNT) begin
        t_open = $realtime;
        t_band = -1.0;
        for (int i = 0; i < band_changes; i++)
          if (band_time[i] > t_shut - 40.0 && band_time[i] < t_open) t_band = band_time[i];
        if (windows > 0) begin
          delay = t_open - t_band;
          if (delay < shortest) shortest = delay;
          check(t_band > 0, $sformatf("window %0d: band changed before it", windows + 1));
          check(t_band > 0 && delay >= TRIAL_CYCLES * cycle_ns() &&
                delay <= TRIAL_CYCLES * cycle_ns() + 40.0,
                $sformatf("window %0d: opens %0d cycles after the band change (%4.1f ns)",
                          windows + 1, TRIAL_CYCLES, delay));
        end
      end

      if (state != COUNT && last == COUNT && t_open > 0) begin
        t_shut = $realtime;
        length = t_shut - t_open;
        windows++;
        check(length >= WINDOW_CYCLES * cycle_ns() - 25.0 && length <= WINDOW_CYCLES * cycle_ns() + 25.0,
              $sformatf("window %0d: lasts %0d cycles (%6.1f ns)", windows, WINDOW_CYCLES, length));
      end
      last = state;
    end
    check(windows == 4, $sformatf("four count windows (%0d seen)", windows));
    wait_lock(LOCK_BY);
    report($sformatf("  %0d windows, band change to window %4.1f ns or more", windows, shortest));
  endtask

  // Synthetic bands whose counts at the final code and the last rejected one
  // lie equally far from 2W on a tie. The final code must win the tie, and
  // one count either way must pick the nearer band.
  task automatic case_tie(input string name, input real counts_0111, input logic [3:0] expected);
    synthetic_table(125.0, counts_0111, 6.0, 6.0);
    start_case(name, SYNTH, 125.0);
    wait_lock(LOCK_BY + 5000.0);
    check(band == expected, $sformatf("band %b chosen for 0111 at %0.0f and 1000 at %0.0f counts",
                                      expected, counts_0111, counts_0111 - 4.0));
    check(t_lock > 0 && t_lock - t_release <= LOCK_BY, "lock within 20 us of reset");
    check_locked_status(1'b0);
    report("");
  endtask

  // Override band railed at exactly 2W - 1 or 2W + 1 counts a window. The
  // total reaches two counts at the second window, so lol rises there and
  // lock never rises.
  task automatic case_steady_slip(input string name, input real counts);
    real deadline;
    synthetic_table(125.0, counts, (counts < 256.0) ? 6.0 : 0.0, (counts < 256.0) ? 0.0 : 6.0);
    start_case(name, SYNTH, 125.0);
    #500.0;
    reg_write(BAND_OVR, 8'h07);
    reg_write(CTRL, 8'h03);
    deadline = $realtime + (settle_cycles + SLACK_CYCLES) * cycle_ns();
    while (hold !== 1'b0 && $realtime < deadline) #10.0;
    check(hold === 1'b0 && band === 4'b0111, "loop closed on the override band");
    t_lol    = -1.0;
    t_lock   = -1.0;
    deadline = t_close + 8 * WINDOW_CYCLES * cycle_ns();
    while ($realtime < deadline) #10.0;
    check(railed,                                  "loop model railed one count a window out");
    check(t_lock < 0,                              "lock never rises");
    check(t_lol > 0 && t_lol - t_close >= (2 * WINDOW_CYCLES - 1) * cycle_ns() &&
          t_lol - t_close <= (2 * WINDOW_CYCLES + 2) * cycle_ns(),
          "lol rises at the second window after closing");
    check(lol === 1'b1,                            "lol held");
    $display("case %-24s band %b  %3.0f counts a window  lol %4.2f windows after closing  lock %s",
             case_name, band, counts, (t_lol - t_close) / (WINDOW_CYCLES * cycle_ns()),
             (t_lock < 0) ? "none" : "raised");
  endtask

  // The reference stops in mid-window for as long as makes the oscillator add
  // 1024 counts, so the window that spans the stop reads within a count of 2W
  // modulo the counter. Lock must still requalify over whole windows after
  // the restart. The stop length comes from the loop model's own equations,
  // and the spanned count is taken at the device's own sampling edges, which
  // lag each window boundary by the count pipeline.
  task automatic case_stop_alias();
    real window_ns, tick, t_open, t_stop, t_restart, pause, f_start, f_end, low, after, added, miss, best;
    int  edges_open, spanned;
    start_case("reference_stopped_alias", TT, 125.0);
    wait_lock(LOCK_BY + 5000.0);
    check(lock === 1'b1, "locked before the stop");

    // Stop length in whole reference half periods. The oscillator falls
    // towards the band's low end while stopped and recovers after the
    // restart. Half a count over 1024 keeps both roundings within a count.
    window_ns = WINDOW_CYCLES * cycle_ns();
    tick      = 500.0 / ref_mhz;
    after     = window_ns / 2.0 - 1.0;
    f_start   = f_loop;
    low       = table_low[band_index(band)] - drift;
    best      = 1.0e9;
    pause     = 0.0;
    for (int ticks = 1; ticks < 4000; ticks++) begin
      f_end = low + (f_start - low) * $exp(-tick * ticks / TAU);
      added = (low * tick * ticks + (f_start - low) * TAU * (1.0 - $exp(-tick * ticks / TAU))
               - (target_ghz() - f_end) * TAU * (1.0 - $exp(-after / TAU))) / 32.0;
      miss  = (added > 1024.5) ? added - 1024.5 : 1024.5 - added;
      if (miss < best) begin
        best  = miss;
        pause = tick * ticks;
      end
    end

    // stop in the middle of the second window from now
    t_open = t_lock + window_ns * ($floor(($realtime - t_lock) / window_ns) + 2.0);
    t_stop = t_open + window_ns / 2.0 + 1.0;
    #(t_open - PIPE_CYCLES * cycle_ns() - 0.001 - $realtime);
    edges_open = fbh_edges;
    #(t_stop - $realtime);
    ref_running = 1'b0;
    #(pause);
    ref_running = 1'b1;
    t_restart   = $realtime;
    t_lock      = -1.0;
    #(t_open + window_ns + pause - PIPE_CYCLES * cycle_ns() - 0.001 - $realtime);
    spanned = fbh_edges - edges_open;
    check(spanned >= 1279 && spanned <= 1281,
          $sformatf("spanning window reads 2W within a count, modulo 1024 (%0d)", spanned));

    wait_lock((RELOCK + 3) * window_ns);
    check(t_lock > 0 && t_lock - t_restart >= RELOCK * window_ns,
          "lock requalified over whole windows after the restart");
    check(t_lock > 0 && t_lock - t_restart <= (RELOCK + 1) * window_ns,
          "lock again within one window more than the requalification");
    $display("case %-24s band %b  stop %5.3f us  %0d counts spanned  lock %5.2f us after the restart",
             case_name, band, pause / 1000.0, spanned, (t_lock - t_restart) / 1000.0);
  endtask

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------

  string table_path, only;

  // a delay in ns from a plusarg, under one reg_clk half period
  task automatic delay_option(input string name, inout real delay);
    string text, rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if ($sscanf(text, "%f%s", value, rest) != 1 || !(value >= 0.0 && value < 5.0)) begin
      $display("error: +%s=%s is not a delay of 0 to 5 ns", name, text);
      $finish;
    end
    delay = value;
  endtask

  initial begin
    if (!$value$plusargs("bands=%s", table_path)) table_path = "tests/cases/band_table.txt";
    if (!$value$plusargs("case=%s", only))        only       = "";
    if (only != "" && only != "search" && only != "ends" && only != "events" && only != "rules" &&
        only != "override") begin
      $display("error: no case group named %s", only);
      $finish;
    end
    delay_option("fb_delay", fb_delay);
    delay_option("reg_delay", reg_delay);
    load_table(table_path);
    settle_cycles = dut.SETTLE_CYCLES;
    window        = dut.WINDOW;
    clear_monitors();

    if (only == "" || only == "search") begin
      case_search("search_tt_121.875",   TT,   121.875);
      case_search("search_tt_125",       TT,   125.0);
      case_search("search_tt_128.125",   TT,   128.125);
      case_search("search_slow_121.875", SLOW, 121.875);
      case_search("search_slow_125",     SLOW, 125.0);
      case_search("search_slow_128.125", SLOW, 128.125);
      case_search("search_fast_121.875", FAST, 121.875);
      case_search("search_fast_125",     FAST, 125.0);
      case_search("search_fast_128.125", FAST, 128.125);
      case_midpoint("midpoint_tt",   TT);
      case_midpoint("midpoint_slow", SLOW);
      case_midpoint("midpoint_fast", FAST);
    end

    if (only == "" || only == "ends") begin
      case_all_rejected();
      case_cal_fail_high();
      case_cal_fail_low();
      case_override();
    end

    if (only == "" || only == "events") begin
      case_recalibrate();
      case_reset_in_search();
      case_railed(1'b0);
      case_railed(1'b1);
      case_reference_stop();
      case_reference_stop_in_search();
      case_drift();
      case_register_writes("writes_121.875", 121.875);
      case_register_writes("writes_128.125", 128.125);
    end

    if (only == "" || only == "rules") begin
      case_trial_timing();
      case_tie("tie_258_254",    258.0, 4'b0111);
      case_tie("nearer_259_255", 259.0, 4'b1000);
      case_tie("nearer_257_253", 257.0, 4'b0111);
      case_steady_slip("slip_255", 255.0);
      case_steady_slip("slip_257", 257.0);
      case_stop_alias();
    end

    if (only == "" || only == "override") begin
      case_override_in_search();
      case_override_in_lock();
      case_override_cleared();
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // bound on the whole run
  initial begin
    #5.0e6;
    $display("error: bench ran past 5 ms of simulated time");
    $finish;
  end

endmodule
