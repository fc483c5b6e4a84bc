/* A small gate netlist in the form Yosys writes (project-written test case for gates_to_spice). */
module small(a, en, y, y_n);
  input [1:0] a;
  wire [1:0] a;
  input en;
  wire en;
  output [1:0] y;
  wire [1:0] y;
  output [1:0] y_n;
  wire [1:0] y_n;
  wire _0_;
  wire \esc[net] ;
  // pins out of the kit's order on purpose; a constant on a pin; an escaped name
  cellb_1 _1_ (
    .Y(_0_),
    .A(a[1]),
    .B(1'b1)
  );
  cellb_1 _2_ (
    .B(en),
    .A(a[0]),
    .Y(\esc[net] )
  );
  inv_1 _3_ (.A(_0_), .Y(y_n[1]));
  inv_1 _4_ (.A(\esc[net] ), .Y(y_n[0]));
  cellb_1 _5_ (.A(_0_), .B(1'b0), .Y(y[1]));
  inv_1 _6_ (.A(y_n[0]), .Y(y[0]));
endmodule
