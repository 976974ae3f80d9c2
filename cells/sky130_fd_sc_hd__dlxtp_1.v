// sky130_fd_sc_hd__dlxtp_1
`timescale 1ns / 1ps
`celldefine
module sky130_fd_sc_hd__dlxtp_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D, GATE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    reg IQ;

    always @(D or GATE)
        if (GATE)
            IQ = D;

    assign Q = IQ;
endmodule
`endcelldefine
