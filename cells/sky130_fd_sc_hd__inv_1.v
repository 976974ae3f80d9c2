// sky130_fd_sc_hd__inv_1
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    not (Y, A);
endmodule
`endcelldefine
