// tonpump_seq: the charge pump's power-down and wake-up sequencer.
// PD (asynchronous, high = power-down) parks the output, stops the pump and clears every flop; on PD falling a
// two-flop synchroniser releases PARK and RUN. Of the comparator's decisions with RUN high the first two are
// ignored, and READY rises 32 CLK cycles after the first decision above the set point that follows one below it.
// BANKEN lets bank B pump (with BANK high) from that same decision on, or after 64 cycles with RUN high without it.
// The sequencer's own clock is gated off at its root while PD is high and once READY is set.
`timescale 1ns / 1ps

module tonpump_seq (
    input  logic       clk,     // 10 MHz from the tile
    input  logic       pd,      // asynchronous power-down, high = parked
    input  logic       above,   // comparator: 1 when the divided output is above the reference
    input  logic [2:0] code,    // set point 1.5 V + 0.1 V x code
    input  logic       bank,    // BANK pad, static: 1 = bank B pumps beside bank A once joined
    output logic       park,    // 1: VOUT parked at VDD, divider string opened at its top
    output logic       run,     // 1: clkgen may pump and clock the comparator
    output logic [7:0] sel,     // one-hot divider tap select
    output logic       ready,   // 1: 32 cycles after the first counted ABOVE past a below
    output logic       banken   // to clkgen's BANK: bank B pumps; taken there at CLK falling, beside EN
);

  localparam int unsigned ReadyCycles = 32;
  localparam int unsigned JoinCycles = 64;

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

  // ---- bank B joins late (design review R22), and READY 32 cycles after the first ABOVE past a below ----
  // The wake-up's peak is one cycle's climb plus the climb rate times TAP's lag, and both scale with the pump
  // current: with both banks from PD falling the fast corner overshoots vmax_wake (1.627 V against 1.575 V at
  // code 1.5 V). So bank A climbs alone, and the peak is its climb alone; bank B joins at the first counted
  // decision above that follows one below (the edge that sets `seen`), when the climb is over. The time-out joins
  // it after 64 cycles with RUN high and no such decision, because one bank alone can't reach 2.2 V at 15 uA at
  // slow: gating bank B on READY (or on that decision alone) would deadlock there. At fast, where the peak
  // breaks, bank A alone reaches that decision by about the 35th cycle (code 2.2 V), inside the time-out.
  // `joined` is cleared only by PD; after READY the clock stops and BANKEN follows BANK alone, both ways.
  // One 6-bit counter serves both: it counts the time-out's cycles until joined, stops there at 0, and counts
  // READY's 32 cycles from `seen`. A counter of its own for the time-out added 0.32 uA of cell leakage at fast
  // and broke idd_pd (1.042 uA against 1 uA); shared, the cells add 0.16 uA (idd_pd 0.868 uA).
  logic       seen;
  logic       joined;
  logic [5:0] count;   // RUN-high cycles before the join (wraps to 0 at the time-out), then READY's, below 32
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      seen    <= 1'b0;
      joined  <= 1'b0;
      count   <= 6'd0;
      ready_q <= 1'b0;
    end else if (!seen) begin
      if (below && above) begin
        seen   <= 1'b1;
        joined <= 1'b1;
        count  <= 6'd0;
      end else if (!joined && sync2) begin
        count <= count + 6'd1;
        if (count == 6'(JoinCycles - 1)) joined <= 1'b1;
      end
    end else if (!ready_q) begin
      count <= count + 6'd1;
      if (count == 5'(ReadyCycles - 1)) ready_q <= 1'b1;
    end
  end

  // ---- outputs: PD reaches PARK, RUN, READY and BANKEN without a clock ----
  assign park   = pd || !sync2;
  assign run    = !pd && sync2;
  assign ready  = !pd && ready_q;
  assign banken = !pd && bank && joined;

  // SEL from CODE with no flop: a code change re-targets the loop also after READY, with the clock stopped
  always_comb begin
    sel = 8'b0;
    sel[code] = 1'b1;
  end

endmodule
