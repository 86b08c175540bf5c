// Enable sequencer with a fixed schedule, as the top module for d_cosim
`timescale 1ns / 1ps

module emedac_sequencer_cosim #(
  parameter int unsigned PERIOD = 3472,
  parameter int unsigned START  = 1736,
  parameter int unsigned LENGTH = 1736
) (
  // d_cosim maps its first input to in[2], so the instance lists them as [sync rst_n clk]
  input  logic [2:0] in,
  output logic [0:0] out
);

  // XSPICE starts every digital node at zero, including the operating point.
  // We pass en inverted so that the analog side sees en high from the start,
  // as it is after reset, and the output stage of the subcircuit inverts it back.
  logic en;

  assign out[0] = !en;

  emedac_sequencer sequencer (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .sync   (in[2]),
    .period (16'(PERIOD)),
    .start  (16'(START)),
    .length (16'(LENGTH)),
    .w_write(1'b0),
    .w_next (4'd10),
    .en     (en),
    .w      ()
  );

endmodule
