// ============================================================================
// cliresa_seq.sv : Cliresa mode sequencer
// ============================================================================

module cliresa_seq (
  input  logic       clk,
  input  logic       pd,
  input  logic       pd_ack,
  input  logic [3:0] nreso,
  input  logic       zc,
  input  logic       lifted,
  input  logic       done,
  input  logic       below,
  output logic       ready,
  output logic       chg,
  output logic       open,
  output logic       stop,
  output logic       boost,
  output logic       clk_det
);

  // ---------------------------------------------------------------- resets
  // done clears the event without a clock, so a watchdog exit also ends the
  // event with CLK stopped. The clk-side flops are held clear while open is low.
  logic reset;
  logic event_clear;

  assign reset       = pd | pd_ack;
  assign event_clear = reset | done;

  // ---------------------------------------------------------------- wake
  // The wake pair stops taking zc once ready is set. ready rises within its
  // own clock's high phase, so the gated clock then falls early and no edge
  // is lost.
  logic woken;
  logic wake_clock;

  assign wake_clock = zc & ~ready;

  always_ff @(posedge wake_clock or posedge reset)
    if (reset) begin
      woken <= 1'b0;
      ready <= 1'b0;
    end else begin
      woken <= 1'b1;
      ready <= woken;
    end

  // ---------------------------------------------------------------- resonance count
  // Ripple counter, so each rising zc clocks two flops on average instead of
  // four. Every stage toggles on the rise of the stage before it, which
  // counts down from zero, so count holds minus the crossings counted.
  // The stages settle within a few ns and are read at the next rising zc.
  logic [3:0] count;
  logic [3:0] target;
  logic       count_clock;
  logic       last;
  logic       stage0, stage1, stage2, stage3;

  assign count_clock = zc & ~open;
  assign count       = {stage3, stage2, stage1, stage0};

  always_ff @(posedge count_clock or posedge event_clear)
    if (event_clear)
      stage0 <= 1'b0;
    else if (ready)
      stage0 <= ~stage0;

  always_ff @(posedge stage0 or posedge event_clear)
    if (event_clear)
      stage1 <= 1'b0;
    else
      stage1 <= ~stage1;

  always_ff @(posedge stage1 or posedge event_clear)
    if (event_clear)
      stage2 <= 1'b0;
    else
      stage2 <= ~stage2;

  always_ff @(posedge stage2 or posedge event_clear)
    if (event_clear)
      stage3 <= 1'b0;
    else
      stage3 <= ~stage3;

  // nreso 0 acts as 1
  assign target = 4'd1 - ((nreso == 4'd0) ? 4'd1 : nreso);
  assign last   = (count == target);

  // Timing exception: open is set by zc and cleared asynchronously by done.
  // done stays high until OPEN_BAT has fallen, so a zc edge meeting its release
  // can only be counted or missed, and SW1 never reopens early.
  always_ff @(posedge zc or posedge event_clear)
    if (event_clear)
      open <= 1'b0;
    else if (ready && last)
      open <= 1'b1;

  // ---------------------------------------------------------------- boost
  // The boost switches only on a falling zc, with the detector output low,
  // where the detector's own switching order pushes its output further low.
  // It starts on the falling zc before the decisive crossing and stops on
  // the first falling zc after the decisive one. With nreso 1 every rising
  // zc is decisive, so the boost then stays on.
  logic boost_hold;
  logic single;

  assign single = (nreso <= 4'd1);

  always_ff @(negedge zc or posedge reset)
    if (reset)
      boost_hold <= 1'b0;
    else
      boost_hold <= ready && (single || last);

  assign boost = boost_hold;

  // ---------------------------------------------------------------- delivery
  // The first below sample after lifted is registered comes from an evaluation
  // clocked during the lift, so stop waits for the second flop of the chain.
  logic lifted_meta;
  logic lifted_sync;

  always_ff @(posedge clk or negedge open)
    if (!open) begin
      lifted_meta <= 1'b0;
      lifted_sync <= 1'b0;
      stop        <= 1'b0;
    end else begin
      lifted_meta <= lifted;
      lifted_sync <= lifted_meta;
      if (lifted_sync && below)
        stop <= 1'b1;
    end

  // ---------------------------------------------------------------- clock request
  // CLK may start or stop part-way through a pulse when CHG changes, and the
  // detector must never see a runt. The gate arms on a falling CLK after CHG
  // rises, so the first pulse is skipped, and the latch holds the enable
  // through a high CLK, so the last pulse is whole.
  logic armed;
  logic clock_enable;

  assign chg = open | stop;

  always_ff @(negedge clk or negedge chg)
    if (!chg)
      armed <= 1'b0;
    else
      armed <= 1'b1;

  always_latch
    if (reset)
      clock_enable = 1'b0;
    else if (!clk)
      clock_enable = armed;

  assign clk_det = clk & clock_enable;

endmodule
