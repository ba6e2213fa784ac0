// ============================================================================
// small.v   hand-written netlist in the form Yosys writes
// ============================================================================

(* top =  1  *)
module small(clk, rst_n, data, out, flag, low);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] out;
  wire [1:0] out;
  output flag;
  wire flag;
  output low;
  wire low;
  wire _0_;
  (* hdlname = "stage" *)
  wire \stage[1] ;
  // first stage on the escaped name of a bus bit
  sg13g2_dfrbpq_1 \stage[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(data[1]),
    .Q(\stage[1] ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _1_ (.CLK(clk), .D(data[0]), .Q(out[0]), .RESET_B(_0_));
  sg13g2_tiehi _2_ (
    .L_HI(_0_)
  );
  sg13g2_nand2_1 _3_ (
    .A(\stage[1] ),
    .B(1'b1),
    .Y(flag)
  );
  assign out[1] = \stage[1] ;
  assign low = 1'h0;
endmodule
