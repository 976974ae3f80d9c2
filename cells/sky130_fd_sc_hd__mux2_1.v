// sky130_fd_sc_hd__mux2_1
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__mux2_1 (
    X,
    A0,
    A1,
    S
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A0, A1, S;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign X = S ? A1 : A0;
endmodule
`endcelldefine
