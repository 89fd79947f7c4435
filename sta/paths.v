// Path-replay design (issue 11): three paths, each through all seven default cells, fanouts 1 to 3.
// Side inputs come from the tie ports t0 (held at 0) and t1 (held at 1) by set_case_analysis
// (sta/paths.tcl) and by DC sources in the flat ngspice deck (zapex.liberty.verify). Gates named
// l*_* are off-path loads (their outputs stay open); p<k>_* gates are on path <k>.
//   path 0: a -> INV -> NAND2.A -> NOR3.A -> AOI22.A1 -> OAI211.A1 -> XOR2.A (B=0) -> BUFx4 -> y0
//   path 1: b -> BUFx4 -> XOR2.B (A=1) -> OAI211.B -> AOI22.B2 -> NOR3.C -> NAND2.B -> INV -> y1
//   path 2: c -> NOR3.B -> XOR2.A (B=1) -> INV -> OAI211.C -> AOI22.A2 -> NAND2.A -> BUFx4 -> y2
module zapex_paths (a, b, c, t0, t1, y0, y1, y2);
  input a, b, c, t0, t1;
  output y0, y1, y2;
  wire n0_1, n0_2, n0_3, n0_4, n0_5, n0_6;
  wire n1_1, n1_2, n1_3, n1_4, n1_5, n1_6;
  wire n2_1, n2_2, n2_3, n2_4, n2_5, n2_6;

  // path 0                                                                          fanout
  INVx1_ASAP7_75t_R      p0_inv  (.A(a), .Y(n0_1));                                   // 1
  NAND2xp33_ASAP7_75t_L  p0_nand (.A(n0_1), .B(t1), .Y(n0_2));                        // 2
  NOR3xp33_ASAP7_75t_SL  p0_nor  (.A(n0_2), .B(t0), .C(t0), .Y(n0_3));                // 3
  AOI22xp5_ASAP7_75t_R   p0_aoi  (.A1(n0_3), .A2(t1), .B1(t0), .B2(t0), .Y(n0_4));    // 1
  OAI211xp5_ASAP7_75t_SL p0_oai  (.A1(n0_4), .A2(t0), .B(t1), .C(t1), .Y(n0_5));      // 2
  XOR2xp5_ASAP7_75t_L    p0_xor  (.A(n0_5), .B(t0), .Y(n0_6));                        // 3
  BUFx4_ASAP7_75t_R      p0_buf  (.A(n0_6), .Y(y0));
  INVx1_ASAP7_75t_R      l0_a    (.A(n0_2), .Y());
  NAND2xp33_ASAP7_75t_L  l0_b    (.A(t1), .B(n0_3), .Y());
  XOR2xp5_ASAP7_75t_L    l0_c    (.A(n0_3), .B(t0), .Y());
  NOR3xp33_ASAP7_75t_SL  l0_d    (.A(t0), .B(t0), .C(n0_5), .Y());
  AOI22xp5_ASAP7_75t_R   l0_e    (.A1(t0), .A2(t0), .B1(n0_6), .B2(t1), .Y());
  BUFx4_ASAP7_75t_R      l0_f    (.A(n0_6), .Y());

  // path 1
  BUFx4_ASAP7_75t_R      p1_buf  (.A(b), .Y(n1_1));                                   // 3
  XOR2xp5_ASAP7_75t_L    p1_xor  (.A(t1), .B(n1_1), .Y(n1_2));                        // 1
  OAI211xp5_ASAP7_75t_SL p1_oai  (.A1(t1), .A2(t0), .B(n1_2), .C(t1), .Y(n1_3));      // 2
  AOI22xp5_ASAP7_75t_R   p1_aoi  (.A1(t0), .A2(t0), .B1(t1), .B2(n1_3), .Y(n1_4));    // 1
  NOR3xp33_ASAP7_75t_SL  p1_nor  (.A(t0), .B(t0), .C(n1_4), .Y(n1_5));                // 3
  NAND2xp33_ASAP7_75t_L  p1_nand (.A(t1), .B(n1_5), .Y(n1_6));                        // 2
  INVx1_ASAP7_75t_R      p1_inv  (.A(n1_6), .Y(y1));
  INVx1_ASAP7_75t_R      l1_a    (.A(n1_1), .Y());
  OAI211xp5_ASAP7_75t_SL l1_b    (.A1(t0), .A2(n1_1), .B(t1), .C(t1), .Y());
  NAND2xp33_ASAP7_75t_L  l1_c    (.A(n1_3), .B(t1), .Y());
  XOR2xp5_ASAP7_75t_L    l1_d    (.A(t1), .B(n1_5), .Y());
  INVx1_ASAP7_75t_R      l1_e    (.A(n1_5), .Y());
  NOR3xp33_ASAP7_75t_SL  l1_f    (.A(n1_6), .B(t0), .C(t0), .Y());

  // path 2
  NOR3xp33_ASAP7_75t_SL  p2_nor  (.A(t0), .B(c), .C(t0), .Y(n2_1));                   // 2
  XOR2xp5_ASAP7_75t_L    p2_xor  (.A(n2_1), .B(t1), .Y(n2_2));                        // 1
  INVx1_ASAP7_75t_R      p2_inv  (.A(n2_2), .Y(n2_3));                                // 3
  OAI211xp5_ASAP7_75t_SL p2_oai  (.A1(t0), .A2(t1), .B(t1), .C(n2_3), .Y(n2_4));      // 1
  AOI22xp5_ASAP7_75t_R   p2_aoi  (.A1(t1), .A2(n2_4), .B1(t0), .B2(t1), .Y(n2_5));    // 2
  NAND2xp33_ASAP7_75t_L  p2_nand (.A(n2_5), .B(t1), .Y(n2_6));                        // 2
  BUFx4_ASAP7_75t_R      p2_buf  (.A(n2_6), .Y(y2));
  AOI22xp5_ASAP7_75t_R   l2_a    (.A1(t1), .A2(n2_1), .B1(t0), .B2(t0), .Y());
  BUFx4_ASAP7_75t_R      l2_b    (.A(n2_3), .Y());
  NAND2xp33_ASAP7_75t_L  l2_c    (.A(t1), .B(n2_3), .Y());
  OAI211xp5_ASAP7_75t_SL l2_d    (.A1(t1), .A2(t0), .B(n2_5), .C(t1), .Y());
  XOR2xp5_ASAP7_75t_L    l2_e    (.A(n2_6), .B(t1), .Y());
endmodule
