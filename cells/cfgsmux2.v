module cfgsmux2 (SDI, D, Q_HOLD, SHIFT, LOAD, Y_N);
  input SDI, D, Q_HOLD, SHIFT, LOAD;
  output Y_N;
  assign Y_N = ~(SHIFT ? SDI : (LOAD ? D : Q_HOLD));
endmodule
