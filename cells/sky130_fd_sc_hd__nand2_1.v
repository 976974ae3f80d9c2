// sky130_fd_sc_hd__nand2_1
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__nand2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A, B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    nand (Y, A, B);
endmodule
`endcelldefine
