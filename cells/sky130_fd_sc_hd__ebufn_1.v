// sky130_fd_sc_hd__ebufn_1
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__ebufn_1 (
    Z,
    A,
    TE_B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Z;
    input A, TE_B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    bufif0 (Z, A, TE_B);
endmodule
`endcelldefine
