`timescale 1ns/1ps

// cml_bias: the tail bias VBT of the library. It has no logic; its output is an
// analog level, which the spec rows of its bench judge
module cml_bias (VBT);
  output VBT;
endmodule
