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
  logic boost_clear;

  assign reset       = pd | pd_ack;
  assign event_clear = reset | done;
  assign boost_clear = event_clear | open;

  // ---------------------------------------------------------------- wake
  logic woken;

  always_ff @(posedge zc or posedge reset)
    if (reset) begin
      woken <= 1'b0;
      ready <= 1'b0;
    end else begin
      woken <= 1'b1;
      ready <= woken;
    end

  // ---------------------------------------------------------------- resonance count
  logic [3:0] count;
  logic       last;

  assign last = (nreso == 4'd0) ? (count == 4'd0) : (count == nreso - 4'd1);

  always_ff @(posedge zc or posedge event_clear)
    if (event_clear)
      count <= 4'd0;
    else if (ready && !open)
      count <= count + 4'd1;

  // Timing exception: open is set by zc and cleared asynchronously by done.
  // done stays high until OPEN_BAT has fallen, so a zc edge meeting its release
  // can only be counted or missed, and SW1 never reopens early.
  always_ff @(posedge zc or posedge event_clear)
    if (event_clear)
      open <= 1'b0;
    else if (ready && last)
      open <= 1'b1;

  // ---------------------------------------------------------------- boost
  // The boost starts at the rising zc before the decisive one, while zc is
  // high, because switching the boost legs in while zc is low can pulse the
  // detector output high and count a false crossing. With nreso 1 every
  // rising zc is decisive, so the boost then runs for the whole resonance.
  logic boost_hold;
  logic early;
  logic single;

  assign single = (nreso <= 4'd1);
  assign early  = !single && (count == nreso - 4'd2);

  always_ff @(posedge zc or posedge boost_clear)
    if (boost_clear)
      boost_hold <= 1'b0;
    else if (ready && early)
      boost_hold <= 1'b1;

  assign boost = boost_hold | (ready & single & ~open & ~event_clear);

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
  assign chg     = open | stop;
  assign clk_det = clk & chg;

endmodule
