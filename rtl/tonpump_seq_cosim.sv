// tonpump_seq_cosim: the sequencer with one input and one output vector, as ngspice's d_cosim (Icarus) wants.
// Simulation glue only: the transistor decks instantiate it through d_cosim; synthesis takes tonpump_seq.
`timescale 1ns / 1ps

module tonpump_seq_cosim (
    input  logic [5:0]  din,   // {clk, pd, above, code[2:0]}
    output logic [10:0] dout   // {park, run, sel[7:0], ready}
);
  tonpump_seq u_seq (
      .clk  (din[5]),
      .pd   (din[4]),
      .above(din[3]),
      .code (din[2:0]),
      .park (dout[10]),
      .run  (dout[9]),
      .sel  (dout[8:1]),
      .ready(dout[0])
  );
endmodule
