// Kotile cfgbit: configuration bit, shift over load over hold, active-low reset
module cfgbit (SDI, D, SHIFT, LOAD, CLK, RESET_B, Q);
  input SDI, D, SHIFT, LOAD, CLK, RESET_B;
  output reg Q;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else if (SHIFT) Q <= SDI;
    else if (LOAD) Q <= D;
endmodule
