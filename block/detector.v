// detector fragment: four chains of odlet_psc merged through odlet_nor4_1 and
// odlet_nand4_1. the fragment is one quarter of a 16-chain detector, so
// odlet_tie holds high the three other inputs of the nand4 level and the other
// quarters' test requests into the oai211, and holds low the aoi22's second
// pair, a neighbouring quarter's test pulse.
module detector (tp_n, seed_n, kill, hit);
  input tp_n;
  input [3:0] seed_n;
  input kill;
  output hit;

  wire [3:0] head, chain;
  wire [2:0] pulse0, pulse1, pulse2, pulse3;
  wire tp, tp_line_n;
  wire any_n, any, hit_n, hit_buffered_n, high, low;

  // test-pulse path: a low tp_n asks for a pulse in every chain unless kill is high,
  // and the drive-2 aoi22 carries it low into the four chain heads
  odlet_oai211_1 request (.A1(tp_n), .A2(kill), .B1(high), .C1(high), .Y(tp));
  odlet_aoi22_2 fanout (.A1(tp), .A2(high), .B1(low), .B2(low), .Y(tp_line_n));

  // chain heads: a test pulse or a low seed starts a high pulse, kill holds the chain low
  odlet_aoi21_1 head0 (.A1(tp_line_n), .A2(seed_n[0]), .B1(kill), .Y(head[0]));
  odlet_aoi21_1 head1 (.A1(tp_line_n), .A2(seed_n[1]), .B1(kill), .Y(head[1]));
  odlet_aoi21_1 head2 (.A1(tp_line_n), .A2(seed_n[2]), .B1(kill), .Y(head[2]));
  odlet_aoi21_1 head3 (.A1(tp_line_n), .A2(seed_n[3]), .B1(kill), .Y(head[3]));

  // chains
  odlet_psc stage0a (.A(head[0]), .Y(pulse0[0]));
  odlet_psc stage0b (.A(pulse0[0]), .Y(pulse0[1]));
  odlet_psc stage0c (.A(pulse0[1]), .Y(pulse0[2]));
  odlet_psc stage0d (.A(pulse0[2]), .Y(chain[0]));

  odlet_psc stage1a (.A(head[1]), .Y(pulse1[0]));
  odlet_psc stage1b (.A(pulse1[0]), .Y(pulse1[1]));
  odlet_psc stage1c (.A(pulse1[1]), .Y(pulse1[2]));
  odlet_psc stage1d (.A(pulse1[2]), .Y(chain[1]));

  odlet_psc stage2a (.A(head[2]), .Y(pulse2[0]));
  odlet_psc stage2b (.A(pulse2[0]), .Y(pulse2[1]));
  odlet_psc stage2c (.A(pulse2[1]), .Y(pulse2[2]));
  odlet_psc stage2d (.A(pulse2[2]), .Y(chain[2]));

  odlet_psc stage3a (.A(head[3]), .Y(pulse3[0]));
  odlet_psc stage3b (.A(pulse3[0]), .Y(pulse3[1]));
  odlet_psc stage3c (.A(pulse3[1]), .Y(pulse3[2]));
  odlet_psc stage3d (.A(pulse3[2]), .Y(chain[3]));

  // or tree
  odlet_nor4_1 merge (.A(chain[0]), .B(chain[1]), .C(chain[2]), .D(chain[3]), .Y(any_n));
  odlet_tie tie (.HI(high), .LO(low));
  odlet_nand4_1 tree (.A(any_n), .B(high), .C(high), .D(high), .Y(any));

  // output
  // the odlet_inv_1 turns the tree's high any into a low hit_n for the buffer
  // and odlet_inv_4, so that hit is asserted high like the chains it reports
  odlet_inv_1 invert (.A(any), .Y(hit_n));
  odlet_buf_2 buffer (.A(hit_n), .X(hit_buffered_n));
  odlet_inv_4 drive (.A(hit_buffered_n), .Y(hit));
endmodule
