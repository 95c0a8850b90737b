`timescale 1ns/1ps

// CML D latch with duplicated pass and storage pairs: transparent while CK = 1,
// Q follows D; D_N and CK_N are the complements, which the circuit needs and
// the model ignores
module cml_lat_dup (D, D_N, CK, CK_N, Q, Q_N);
  input D, D_N, CK, CK_N;
  output Q, Q_N;

  reg state;

  always @(*)
    if (CK) state = D;

  assign Q = state;
  assign Q_N = !state;
endmodule
