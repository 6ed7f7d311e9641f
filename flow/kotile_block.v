// Kotile routed block: every row cell beside kit cells
//
// Four cfgbits shift from CHAIN_IN into a cfgsmux2 and cfgdff pair, which
// holds its bit through the chain-return pins; a kit flip-flop retimes the
// chain output. Kit gates buffer the chain input and decode the data inputs.
// The configuration bits select an rmux4 and an rmux8 over the data inputs.
// The tapcell script adds the slice_tap columns.
module kotile_block (
  input        CLK,
  input        RESET_B,
  input        SHIFT,
  input        LOAD,
  input        CHAIN_IN,
  input  [3:0] DATA,
  output       CHAIN_OUT,
  output       ROUTE4_OUT,
  output       ROUTE8_OUT
);
  wire       chain_in_n;
  wire       chain_in_buffered;
  wire [3:0] bit_d;
  wire [3:0] bit_q;
  wire       hold_d;
  wire       hold_y_n;
  wire       hold_q;

  // Buffer the chain input
  sg13g2_inv_1 chain_in_inverter (.A(CHAIN_IN), .Y(chain_in_n));
  sg13g2_inv_1 chain_in_driver (.A(chain_in_n), .Y(chain_in_buffered));

  // Decode the data inputs
  sg13g2_nand2_1 data_gate_0 (.A(DATA[0]), .B(DATA[1]), .Y(bit_d[0]));
  sg13g2_nand2_1 data_gate_1 (.A(DATA[1]), .B(DATA[2]), .Y(bit_d[1]));
  sg13g2_nand2_1 data_gate_2 (.A(DATA[2]), .B(DATA[3]), .Y(bit_d[2]));
  sg13g2_nand2_1 data_gate_3 (.A(DATA[3]), .B(DATA[0]), .Y(bit_d[3]));
  sg13g2_inv_1 hold_data_inverter (.A(DATA[2]), .Y(hold_d));

  // Shift through four configuration bits
  cfgbit bit_0 (.SDI(chain_in_buffered), .D(bit_d[0]), .SHIFT(SHIFT), .LOAD(LOAD),
                .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[0]));
  cfgbit bit_1 (.SDI(bit_q[0]), .D(bit_d[1]), .SHIFT(SHIFT), .LOAD(LOAD),
                .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[1]));
  cfgbit bit_2 (.SDI(bit_q[1]), .D(bit_d[2]), .SHIFT(SHIFT), .LOAD(LOAD),
                .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[2]));
  cfgbit bit_3 (.SDI(bit_q[2]), .D(bit_d[3]), .SHIFT(SHIFT), .LOAD(LOAD),
                .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[3]));

  // Hold the last bit in a multiplexer and flip-flop pair
  cfgsmux2 hold_mux (.SDI(bit_q[3]), .D(hold_d), .Q_HOLD(hold_q), .SHIFT(SHIFT),
                     .LOAD(LOAD), .Y_N(hold_y_n));
  cfgdff hold_flop (.D_N(hold_y_n), .CLK(CLK), .RESET_B(RESET_B), .Q(hold_q));

  // Route the data inputs as the bits select
  rmux4 route_4 (.A0(DATA[0]), .A1(DATA[1]), .A2(DATA[2]), .A3(DATA[3]),
                 .S0(bit_q[0]), .S1(bit_q[1]), .X(ROUTE4_OUT));
  rmux8 route_8 (.A0(DATA[0]), .A1(DATA[1]), .A2(DATA[2]), .A3(DATA[3]),
                 .A4(bit_d[0]), .A5(bit_d[1]), .A6(bit_d[2]), .A7(bit_d[3]),
                 .S0(bit_q[1]), .S1(bit_q[2]), .S2(bit_q[3]), .X(ROUTE8_OUT));

  // Retime the chain output
  sg13g2_dfrbpq_1 chain_out_flop (.D(hold_q), .CLK(CLK), .RESET_B(RESET_B),
                                  .Q(CHAIN_OUT));
endmodule
