// odlet_tap: ring closure and tap column, no logic
module odlet_tap (VDD, VNW, VSS, VSUB);
  inout VDD, VNW, VSS, VSUB;
endmodule
