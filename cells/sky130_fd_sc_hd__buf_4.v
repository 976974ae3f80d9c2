// sky130_fd_sc_hd__buf_4
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__buf_4 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    buf (X, A);
endmodule
`endcelldefine
