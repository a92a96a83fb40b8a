// Testbench of ik_rf16x8_read (for `idlekeeper flow --testbench`): 200 cycles
// with random data and a random word line (or none); q must be 0 in precharge
// and d[word] at the end of evaluate.  Ends with IK_SIM_DONE vectors= errors=.
`timescale 1ns/1ps
module tb;
  reg clk;
  reg [15:0] wl;
  reg [127:0] d;
  wire [7:0] q;
  integer errors, k, w, seed;
  reg [7:0] want;
  ik_rf16x8_read dut (.clk(clk), .wl(wl), .d(d), .q(q));
  initial begin
    errors = 0; seed = 11;
    for (k = 0; k < 200; k = k + 1) begin
      clk = 0; wl = 0;
      d = {$random(seed), $random(seed), $random(seed), $random(seed)};
      w = (k < 16) ? k : ($random(seed) & 31);      // every word, then random (>= 16: no word)
      #2;
      if (q !== 8'b0) begin errors = errors + 1; $display("FAIL precharge cycle %0d q=%b", k, q); end
      clk = 1; #0.2;
      if (w < 16) wl = 16'b1 << w;
      #1.6;
      want = (w < 16) ? d[8*w +: 8] : 8'b0;
      if (q !== want) begin errors = errors + 1; $display("FAIL cycle %0d word %0d q=%b want %b", k, w, q, want); end
      wl = 0; #0.2;
    end
    $display("IK_SIM_DONE vectors=%0d errors=%0d", k, errors);
    $finish;
  end
endmodule
