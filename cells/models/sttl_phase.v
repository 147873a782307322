// sttl_phase: the STTL gate's event order from its enable E (hand-written model).
// RB = !E opens the reset switches first as E falls; R = E, later, steps the plates; ES = E,
// later still, is the sense enable. Only the order is timing; the logic is three buffers.
`timescale 1ns/1ps
`celldefine
module sttl_phase (E, RB, R, ES);
  input E;
  output RB, R, ES;
  not (RB, E);
  buf (R, E);
  buf (ES, E);
endmodule
`endcelldefine
