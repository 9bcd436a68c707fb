/* A small gate netlist in the form that Yosys writes, for the gate writer */

(* top =  1  *)
module small(CLK, D, Q, QN);
  (* hdlname = "CLK" *)
  input CLK;
  wire CLK;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  output QN;
  wire QN;
  wire _0_;
  wire \n[0] ;
  wire [1:0] n;
  // a register whose escaped name holds brackets
  sg13g2_dfrbpq_1 \state[0]$_DFF_P_  (
    .CLK(CLK),
    .D(D[0]),
    .Q(Q[0]),
    .RESET_B(1'b1)
  );
  sg13g2_nand2_1 _1_ (
    .A(D[1]),
    .B(Q[0]),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(\n[0] )
  );
  sg13g2_inv_1 _3_ (
    .A(\n[0] ),
    .Y(n[0])
  );
  sg13g2_inv_1 _4_ (
    .A(n[0]),
    .Y(n[1])
  );
  assign Q[1] = n[1];
  assign QN = _0_;
endmodule
