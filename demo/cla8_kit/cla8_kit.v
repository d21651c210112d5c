module cla8_kit (A, B, CI, S, CO);
  input [7:0] A;
  input [7:0] B;
  input CI;
  output [7:0] S;
  output CO;

  assign {CO, S} = A + B + CI;
endmodule
