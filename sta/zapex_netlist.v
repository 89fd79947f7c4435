// Small gate-level netlist using each of ZAPEX's seven cells at least once (issue 5, step 5).
// Purely combinational; timed by sta/sta.tcl with input/output delays on a virtual clock.
module zapex_top (a, b, c, d, e, y0, y1, y2);
  input a, b, c, d, e;
  output y0, y1, y2;
  wire an, n1, n2, n3, n4, n5, n6;

  INVx1_ASAP7_75t_R       u_inv  (.A(a), .Y(an));
  NAND2xp33_ASAP7_75t_L   u_nand (.A(an), .B(b), .Y(n1));
  NOR3xp33_ASAP7_75t_SL   u_nor  (.A(n1), .B(c), .C(d), .Y(n2));
  AOI22xp5_ASAP7_75t_R    u_aoi  (.A1(n1), .A2(e), .B1(n2), .B2(b), .Y(n3));
  OAI211xp5_ASAP7_75t_SL  u_oai  (.A1(n3), .A2(c), .B(n1), .C(e), .Y(n4));
  XOR2xp5_ASAP7_75t_L     u_xor  (.A(n4), .B(n2), .Y(n5));
  BUFx4_ASAP7_75t_R       u_buf  (.A(n5), .Y(y0));
  XOR2xp5_ASAP7_75t_L     u_xor2 (.A(d), .B(n3), .Y(n6));
  BUFx4_ASAP7_75t_R       u_buf2 (.A(n6), .Y(y1));
  INVx1_ASAP7_75t_R       u_inv2 (.A(n4), .Y(y2));
endmodule
