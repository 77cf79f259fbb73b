// tonpump_seq: the charge pump's power-down and wake-up sequencer.
// PD (asynchronous, high = power-down) parks the output, stops the pump and clears every flop; on PD falling a
// two-flop synchroniser releases PARK and RUN. Of the comparator's decisions with RUN high the first two are
// ignored, and READY rises 32 CLK cycles after the first decision above the set point that follows one below it.
// The sequencer's own clock is gated off at its root while PD is high and once READY is set.
`timescale 1ns / 1ps

module tonpump_seq (
    input  logic       clk,     // 10 MHz from the tile
    input  logic       pd,      // asynchronous power-down, high = parked
    input  logic       above,   // comparator: 1 when the divided output is above the reference
    input  logic [2:0] code,    // set point 1.5 V + 0.1 V x code
    output logic       park,    // 1: VOUT parked at VDD, divider string opened at its top
    output logic       run,     // 1: clkgen may pump and clock the comparator
    output logic [7:0] sel,     // one-hot divider tap select
    output logic       ready    // 1: 32 cycles after the first counted ABOVE past a below
);

  localparam int unsigned ReadyCycles = 32;

  // ---- clock gate at the root ----
  // One AND gate takes CLK first: while PD is high, or once READY has been passed to `stopped`, its output is
  // static and nothing behind it toggles (only CLK's own input pin sees the clock). `stopped` is taken on the
  // falling edge, so the gate closes while CLK is low and never cuts a high phase short. PD falling while CLK is
  // high gives an early rising edge: the reset synchroniser below is there for exactly that. The flow's
  // constraints bound `stopped` to the gate's pin within half a cycle, since OpenSTA does not infer that check.
  logic pd_n;     // one inverter feeds every flop's active-low clear
  logic ready_q;
  logic stopped;
  assign pd_n = !pd;
  logic gclk;
  assign gclk = clk && !pd && !stopped;

  always_ff @(negedge gclk or negedge pd_n) begin
    if (!pd_n) stopped <= 1'b0;
    else stopped <= ready_q;
  end

  // ---- two-flop reset synchroniser: both cleared by PD, the first fed 1 ----
  logic sync1, sync2;
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // ---- the comparator's decisions with RUN high ----
  // 0 and 1: the first two, ignored (its SR latch starts undefined, and the first CKC pulse may be a runt);
  // 2: counted, none below the set point yet; 3: one below seen. VOUT starts at VDD, below every set point,
  // so a normal wake-up passes through 3; with VREF missing every decision is above and READY never rises.
  // ABOVE is taken at the rising CLK edge at which the comparator resolves: it is the previous cycle's decision.
  logic [1:0] decisions;
  logic       below;
  assign below = (decisions == 2'd3);
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) decisions <= 2'd0;
    else if (sync2 && !decisions[1]) decisions <= decisions + 2'd1;
    else if (decisions == 2'd2 && !above) decisions <= 2'd3;
  end

  // ---- READY: 32 cycles after the first ABOVE = 1 that follows a decision below ----
  logic       seen;
  logic [4:0] count;
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      seen    <= 1'b0;
      count   <= 5'd0;
      ready_q <= 1'b0;
    end else if (!seen) begin
      if (below && above) seen <= 1'b1;
    end else if (!ready_q) begin
      count <= count + 5'd1;
      if (count == 5'(ReadyCycles - 1)) ready_q <= 1'b1;
    end
  end

  // ---- outputs: PD reaches PARK, RUN and READY without a clock ----
  assign park  = pd || !sync2;
  assign run   = !pd && sync2;
  assign ready = !pd && ready_q;

  // SEL from CODE with no flop: a code change re-targets the loop also after READY, with the clock stopped
  always_comb begin
    sel = 8'b0;
    sel[code] = 1'b1;
  end

endmodule
