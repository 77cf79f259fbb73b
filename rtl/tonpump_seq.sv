// tonpump_seq: the charge pump's power-down and wake-up sequencer.
//
// PD (asynchronous, high = power-down) parks the output, stops the pump and clears every flop at once,
// without a clock. On PD falling, a two-flop reset synchroniser releases PARK and RUN together. The
// comparator's first two decisions with RUN high are ignored (its SR latch starts undefined, and the first
// CKC pulse may be a runt). From the first ABOVE = 1 after that, READY rises 32 CLK cycles later and holds
// until PD. The sequencer's own clock is gated off at its root while PD is high and once READY is set, so
// its cells draw only leakage then (design review, R1).
//
// SEL is decoded from CODE with no flop, so a code change re-targets the loop at once, also after READY
// when the sequencer's clock has stopped (second review, case 1).
//
// ABOVE is sampled on the rising CLK edge: the comparator resolves at that same edge, so the sample is the
// previous cycle's decision, settled for a whole cycle.
`timescale 1ns / 1ps

module tonpump_seq (
    input  logic       clk,     // 10 MHz from the tile
    input  logic       pd,      // asynchronous power-down, high = parked
    input  logic       above,   // comparator: 1 when the divided output is above the reference
    input  logic [2:0] code,    // set point 1.5 V + 0.1 V x code
    output logic       park,    // 1: VOUT parked at VDD, divider string opened at its top
    output logic       run,     // 1: clkgen may pump and clock the comparator
    output logic [7:0] sel,     // one-hot divider tap select
    output logic       ready    // 1: 32 cycles after the first ABOVE
);

  localparam int unsigned ReadyCycles = 32;

  // ---- clock gate at the root ----
  // One AND gate takes CLK first: while PD is high, or once READY has been passed to `stopped`, its output is
  // static and nothing behind it toggles (only CLK's own input pin sees the clock). `stopped` is taken on the
  // falling edge, so the gate closes while CLK is low and never cuts a high phase short. PD falling while CLK is
  // high gives an early rising edge: the reset synchroniser below is there for exactly that.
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

  // ---- ignore the comparator's first two decisions with RUN high ----
  logic [1:0] decisions;
  logic       armed;
  assign armed = (decisions == 2'd2);
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) decisions <= 2'd0;
    else if (sync2 && !armed) decisions <= decisions + 2'd1;
  end

  // ---- READY: 32 cycles after the first ABOVE = 1 ----
  logic       seen;
  logic [4:0] count;
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      seen    <= 1'b0;
      count   <= 5'd0;
      ready_q <= 1'b0;
    end else if (!seen) begin
      if (armed && above) seen <= 1'b1;
    end else if (!ready_q) begin
      count <= count + 5'd1;
      if (count == 5'(ReadyCycles - 1)) ready_q <= 1'b1;
    end
  end

  // ---- outputs: PD reaches PARK, RUN and READY without a clock ----
  assign park  = pd || !sync2;
  assign run   = !pd && sync2;
  assign ready = !pd && ready_q;

  always_comb begin
    sel = 8'b0;
    sel[code] = 1'b1;
  end

endmodule
