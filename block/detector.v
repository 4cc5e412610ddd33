// Detector fragment: four pulse-stretching chains merged by an OR tree.
// odlet_psc is not built yet, so each chain is a pair of odlet_inv_1 standing
// in for one odlet_psc. The fragment is one quarter of a 16-chain detector, so
// the three other inputs of the NAND4 level, and the other quarters' test
// requests into the OAI211, are held high by odlet_tie, and the second pair of
// the AOI22, a neighbouring quarter's test pulse, is held low.
module detector (tp_n, seed_n, kill, hit_n);
  input tp_n;
  input [3:0] seed_n;
  input kill;
  output hit_n;

  wire [3:0] head, middle, chain;
  wire tp, tp_line_n;
  wire any_n, any, any_buffered, high, low;

  // test-pulse path: a low tp_n asks for a pulse in every chain unless kill is high,
  // and the drive-2 AOI22 carries it low into the four chain heads
  odlet_oai211_1 request (.A1(tp_n), .A2(kill), .B1(high), .C1(high), .Y(tp));
  odlet_aoi22_2 fanout (.A1(tp), .A2(high), .B1(low), .B2(low), .Y(tp_line_n));

  // chain heads: a test pulse or a low seed starts a high pulse, kill holds the chain low
  odlet_aoi21_1 head0 (.A1(tp_line_n), .A2(seed_n[0]), .B1(kill), .Y(head[0]));
  odlet_aoi21_1 head1 (.A1(tp_line_n), .A2(seed_n[1]), .B1(kill), .Y(head[1]));
  odlet_aoi21_1 head2 (.A1(tp_line_n), .A2(seed_n[2]), .B1(kill), .Y(head[2]));
  odlet_aoi21_1 head3 (.A1(tp_line_n), .A2(seed_n[3]), .B1(kill), .Y(head[3]));

  // chains
  odlet_inv_1 stage0a (.A(head[0]), .Y(middle[0]));
  odlet_inv_1 stage0b (.A(middle[0]), .Y(chain[0]));
  odlet_inv_1 stage1a (.A(head[1]), .Y(middle[1]));
  odlet_inv_1 stage1b (.A(middle[1]), .Y(chain[1]));
  odlet_inv_1 stage2a (.A(head[2]), .Y(middle[2]));
  odlet_inv_1 stage2b (.A(middle[2]), .Y(chain[2]));
  odlet_inv_1 stage3a (.A(head[3]), .Y(middle[3]));
  odlet_inv_1 stage3b (.A(middle[3]), .Y(chain[3]));

  // or tree
  odlet_nor4_1 merge (.A(chain[0]), .B(chain[1]), .C(chain[2]), .D(chain[3]), .Y(any_n));
  odlet_tie tie (.HI(high), .LO(low));
  odlet_nand4_1 tree (.A(any_n), .B(high), .C(high), .D(high), .Y(any));

  // output
  odlet_buf_2 buffer (.A(any), .X(any_buffered));
  odlet_inv_4 drive (.A(any_buffered), .Y(hit_n));
endmodule
