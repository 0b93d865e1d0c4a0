// ============================================================================
// seq_smoke_tb.sv : smoke test of the mode sequencer
// ============================================================================

`timescale 1ns/1ps

module seq_smoke_tb;

  // ---------------------------------------------------------------- timing
  localparam real ZC_HALF_NS    = 10000.0;
  localparam real CLK_HALF_NS   = 20.0;
  localparam real SHIFT_NS      = 3.0;
  localparam real ARM_NS        = 3.0;
  localparam real SETTLE_NS     = 6.0;
  localparam real DELIVER_NS    = 270.0;
  localparam real LIFT_LIMIT_NS = 120.0;
  localparam real WATCHDOG_NS   = 3000.0;

  localparam int NORMAL   = 0;
  localparam int ABORT    = 1;
  localparam int WATCHDOG = 2;
  localparam int NO_CLOCK = 3;

  // ---------------------------------------------------------------- device
  logic       clk, pd, pd_ack, zc, lifted, done, below;
  logic [3:0] nreso;
  wire        ready, chg, open, stop, boost, clk_det;

  cliresa_seq dut (
    .clk(clk), .pd(pd), .pd_ack(pd_ack), .nreso(nreso), .zc(zc),
    .lifted(lifted), .done(done), .below(below), .ready(ready), .chg(chg),
    .open(open), .stop(stop), .boost(boost), .clk_det(clk_det)
  );

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("%0t ns  FAIL  %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------- zero crossings
  real last_rise = 0.0;
  real prev_rise = 0.0;
  real last_fall = 0.0;

  initial begin
    zc = 1'b0;
    forever begin
      #ZC_HALF_NS zc = 1'b1;
      prev_rise = last_rise;
      last_rise = $realtime;
      #ZC_HALF_NS zc = 1'b0;
      last_fall = $realtime;
    end
  end

  // ---------------------------------------------------------------- gated clock
  // The enable is latched while the source is low, as a clock gate outside would.
  logic clk_source = 1'b0;
  logic clk_enable = 1'b0;
  bit   clock_runs = 1'b1;

  always #CLK_HALF_NS clk_source = ~clk_source;
  always @* if (!clk_source) clk_enable = chg && clock_runs;
  assign clk = clk_source & clk_enable;

  // ---------------------------------------------------------------- lift block
  int  mode      = NORMAL;
  real lift_ns   = 35.0;
  real t_lifted  = 0.0;
  real t_end     = 0.0;
  logic lifted_bat = 1'b0;
  logic done_bat   = 1'b0;
  logic below_bat  = 1'b1;

  assign #SHIFT_NS lifted = lifted_bat;
  assign #SHIFT_NS done   = done_bat;
  assign #SHIFT_NS below  = below_bat;

  initial forever begin
    @(posedge open);
    if (mode == ABORT) begin
      #LIFT_LIMIT_NS done_bat = 1'b1;
    end else begin
      real deadline;
      #lift_ns lifted_bat = 1'b1;
      t_lifted = $realtime;
      t_end    = (mode == NORMAL) ? t_lifted + DELIVER_NS : 1.0e12;
      deadline = t_lifted + WATCHDOG_NS;
      while (!stop && $realtime < deadline) #1;
      #ARM_NS done_bat = 1'b1;
    end
    wait (!open && !stop);
    #SHIFT_NS;
    lifted_bat = 1'b0;
    done_bat   = 1'b0;
  end

  // ---------------------------------------------------------------- detector
  // below says VSW < VBAT: true during the lift, while SW2 settles and after
  // the end of delivery
  real eval_time   = 0.0;
  real sample_eval = 0.0;

  always @(posedge clk_det) begin
    below_bat <= #ARM_NS !lifted_bat || ($realtime < t_lifted + SETTLE_NS) ||
                         ($realtime > t_end);
    eval_time <= #ARM_NS $realtime;
  end

  // ---------------------------------------------------------------- observers
  int  zc_count     = 0;
  int  wake_count   = 0;
  real t_boost      = -1.0;
  real t_registered = -1.0;
  bit  stale_checked = 1'b0;
  int  boost_rises  = 0;
  int  stale_seen   = 0;
  int  events       = 0;
  int  stops        = 0;

  // Copies 0.1 ns late give the state just before a zc edge
  wire #0.1 ready_before = ready;
  wire #0.1 open_before  = open;
  wire #0.1 done_before  = done;
  wire #0.1 boost_before = boost;
  wire #0.1 reset_before = pd | pd_ack;

  always @(posedge zc) begin
    if (ready_before && !open_before && !done_before) zc_count++;
    if (!ready_before && !reset_before) wake_count++;
  end

  always @(posedge ready)
    check(wake_count == 2, $sformatf("ready after %0d zc edges", wake_count));

  always @(posedge boost) begin
    t_boost = $realtime;
    boost_rises++;
  end

  // For nreso above 1 the boost ends on the first falling zc after open
  int falls_after_open = 0;
  real t_open = -1.0;

  always @(negedge zc)
    if (t_open >= 0.0) falls_after_open++;

  always @(negedge boost)
    if (!(pd | pd_ack) && nreso > 1) begin
      check($realtime - last_fall < 1.0 && falls_after_open == 1,
            $sformatf("boost off after %0d falling zc since open", falls_after_open));
      t_open = -1.0;
    end

  // A stale below is one still high at the edge after lifted was registered
  always @(posedge clk) begin
    sample_eval = eval_time;
    if (t_registered >= 0.0 && !stale_checked) begin
      stale_checked = 1'b1;
      if (below) stale_seen++;
    end
    if (lifted && t_registered < 0.0)
      t_registered = $realtime;
  end

  always @(posedge open) begin
    events++;
    check(zc_count == ((nreso == 0) ? 1 : nreso),
          $sformatf("open on zc %0d, nreso %0d", zc_count, nreso));
    check($realtime - last_rise < 1.0, "open not on a rising zc");
    if (nreso > 1)
      check(boost_rises == 1 && t_boost - last_fall < 1.0 && t_boost >= last_fall &&
            last_fall > prev_rise, "boost not from the falling zc before");
    else
      check(boost_rises <= 1 && boost_before, "boost not on through the resonance");
    t_open = $realtime;
    falls_after_open = 0;
    #1;
    check(boost, "boost low at open");
    zc_count     = 0;
    boost_rises  = 0;
    t_registered  = -1.0;
    stale_checked = 1'b0;
  end

  always @(posedge stop) begin
    stops++;
    check(mode == NORMAL, "stop without a below");
    check(t_registered >= 0.0 && sample_eval > t_registered,
          "stop from an evaluation before lifted was registered");
    check(sample_eval > t_end, "stop from a stale below");
  end

  always @(posedge done) begin
    #1;
    check(!open && !stop, "open or stop held after done");
  end

  // ---------------------------------------------------------------- sequence
  task automatic run_event(input int kind, input real lift);
    mode    = kind;
    lift_ns = lift;
    clock_runs = (kind != NO_CLOCK);
    @(posedge open);
    @(negedge done);
    #1;
    check(!open && !stop && !chg, "outputs not clear after the event");
  endtask

  task automatic power_down;
    pd = 1'b1;
    #5;
    check(ready === 1'b0 && chg === 1'b0 && open === 1'b0 && stop === 1'b0 &&
          boost === 1'b0 && clk_det === 1'b0, "outputs unknown or high in reset");
    boost_rises = 0;
  endtask

  int groups [3] = '{1, 4, 15};

  initial begin
    pd = 1'b1;
    pd_ack = 1'b1;
    nreso = 4'd1;
    #100;
    power_down;

    foreach (groups[g]) begin
      power_down;
      nreso = groups[g];
      wake_count = 0;
      #1000;
      pd = 1'b0;
      pd_ack = 1'b0;
      for (int e = 0; e < 21; e++)
        run_event(NORMAL, 30.0 + 2.0 * e);
      run_event(ABORT, 0.0);
      run_event(WATCHDOG, 35.0);
      run_event(NO_CLOCK, 35.0);
      run_event(NORMAL, 35.0);
      pd_ack = 1'b1;
    end

    // nreso 0 acts as 1, and pd_ack alone holds the reset
    power_down;
    nreso = 4'd0;
    wake_count = 0;
    pd = 1'b0;
    #60000;
    check(!ready && !open, "pd_ack alone does not hold the reset");
    pd_ack = 1'b0;
    run_event(NORMAL, 35.0);

    check(events == 76, $sformatf("%0d events", events));
    check(stale_seen > 0, "no stale below was offered");
    check(stops == 67, $sformatf("%0d stops", stops));
    if (failures == 0)
      $display("PASS  %0d checks, %0d events, %0d stale below offered",
               checks, events, stale_seen);
    else
      $display("FAIL  %0d of %0d checks", failures, checks);
    $finish;
  end

  initial begin
    #2.0e7;
    $display("FAIL  time limit");
    $finish;
  end

endmodule
