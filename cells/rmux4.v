// Kotile rmux4: 4:1 routing multiplexer, non-inverting
module rmux4 (A0, A1, A2, A3, S0, S1, X);
  input A0, A1, A2, A3, S0, S1;
  output X;
  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
