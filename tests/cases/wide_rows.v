// Two long rows for the strap rule: a small netlist of every row cell type,
// placed in rows of 240 sites with a tap column every 32 sites.
module wide_rows (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;

  wire [3:0] n;
  wire any_n, all_n, high, low;

  odlet_tie tie (.HI(high), .LO(low));
  odlet_aoi21_1 head (.A1(a), .A2(b), .B1(low), .Y(n[0]));
  odlet_inv_1 stage1 (.A(n[0]), .Y(n[1]));
  odlet_inv_1 stage2 (.A(c), .Y(n[2]));
  odlet_inv_1 stage3 (.A(d), .Y(n[3]));
  odlet_nor4_1 merge (.A(n[0]), .B(n[1]), .C(n[2]), .D(n[3]), .Y(any_n));
  odlet_nand4_1 tree (.A(any_n), .B(high), .C(n[1]), .D(n[3]), .Y(all_n));
  odlet_inv_1 drive_y (.A(all_n), .Y(y));
  odlet_inv_1 drive_z (.A(any_n), .Y(z));
endmodule
