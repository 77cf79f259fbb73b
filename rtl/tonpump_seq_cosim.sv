// tonpump_seq_cosim: the sequencer with one input and one output vector, as ngspice's d_cosim (Icarus) wants.
// Simulation glue only: the transistor decks instantiate it through d_cosim; synthesis takes tonpump_seq.
// Bit order, MSB first as the a-device's bracketed lists in ip/tonpump.spice (Aseq) map onto the vectors:
//   din  [6:0]  = {clk, pd, above, code[2], code[1], code[0], bank}
//   dout [11:0] = {park, run, sel[7], ..., sel[0], ready, banken}
`timescale 1ns / 1ps

module tonpump_seq_cosim (
    input  logic [6:0]  din,   // {clk, pd, above, code[2:0], bank}
    output logic [11:0] dout   // {park, run, sel[7:0], ready, banken}
);
  tonpump_seq u_seq (
      .clk   (din[6]),
      .pd    (din[5]),
      .above (din[4]),
      .code  (din[3:1]),
      .bank  (din[0]),
      .park  (dout[11]),
      .run   (dout[10]),
      .sel   (dout[9:2]),
      .ready (dout[1]),
      .banken(dout[0])
  );
endmodule
