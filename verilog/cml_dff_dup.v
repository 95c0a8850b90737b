`timescale 1ns/1ps

// CML D flip-flop with duplicated pass and storage pairs: Q takes D at the
// rising edge of CK; D_N and CK_N are the complements, which the circuit needs
// and the model ignores
module cml_dff_dup (D, D_N, CK, CK_N, Q, Q_N);
  input D, D_N, CK, CK_N;
  output Q, Q_N;

  reg state;

  always @(posedge CK)
    state <= D;

  assign Q = state;
  assign Q_N = !state;
endmodule
