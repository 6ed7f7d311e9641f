// Kotile rmux8: 8:1 routing multiplexer, non-inverting
module rmux8 (A0, A1, A2, A3, A4, A5, A6, A7, S0, S1, S2, X);
  input A0, A1, A2, A3, A4, A5, A6, A7, S0, S1, S2;
  output X;
  assign X = S2 ? (S1 ? (S0 ? A7 : A6) : (S0 ? A5 : A4))
                : (S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0));
endmodule
