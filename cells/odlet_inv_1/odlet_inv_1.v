// odlet_inv_1: Y = !A
module odlet_inv_1 (A, Y, VDD, VNW, VSS, VSUB);
  input A;
  output Y;
  inout VDD, VNW, VSS, VSUB;

  not (Y, A);
endmodule
