// One three-state buffer driving an output port, for the report_net test
module ebufn_drive (a, te_b, z);
  input a;
  input te_b;
  output z;
  sky130_fd_sc_hd__ebufn_1 u_drv (.A(a), .TE_B(te_b), .Z(z));
endmodule
