// A small combinational benchmark for mapping onto our static set alone:
// a 4-bit adder with carry in and out, and a 4-bit equality compare.
module adder4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co, output eq);
  assign {co, s} = a + b + ci;
  assign eq = (a == b);
endmodule
