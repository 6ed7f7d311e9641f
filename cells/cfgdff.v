// Kotile cfgdff: rising-edge D-type, inverted data input, active-low reset
module cfgdff (D_N, CLK, RESET_B, Q);
  input D_N, CLK, RESET_B;
  output reg Q;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= ~D_N;
endmodule
