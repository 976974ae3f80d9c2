// Output side of a small I/O block, timed against ngspice by otdrift paths
module io_macro (dout, oe_n, test_mode, pad_dout, pad_dout_n, pad_oe, pad_shared);
    input dout;
    input oe_n;
    input test_mode;
    output pad_dout;
    output pad_dout_n;
    output pad_oe;
    output pad_shared;

    wire dout_n, dout_g, dout_b, dout_x1, dout_x2, dout_x4, oe, oe_g, dout_test;

    // data: inverted once, then fanned out to the true and the complement pad
    sky130_fd_sc_hd__inv_1 u_dout_inv (.A(dout), .Y(dout_n));
    sky130_fd_sc_hd__nand2_1 u_dout_gate (.A(dout_n), .B(1'b1), .Y(dout_g));
    sky130_fd_sc_hd__buf_1 u_dout_buf (.A(dout_n), .X(dout_b));
    sky130_fd_sc_hd__inv_1 u_pad_dout_n (.A(dout_b), .Y(pad_dout_n));

    // driver chain of the true pad, x1 to x8
    sky130_fd_sc_hd__buf_1 u_drive_x1 (.A(dout_g), .X(dout_x1));
    sky130_fd_sc_hd__buf_2 u_drive_x2 (.A(dout_x1), .X(dout_x2));
    sky130_fd_sc_hd__buf_4 u_drive_x4 (.A(dout_x2), .X(dout_x4));
    sky130_fd_sc_hd__buf_8 u_pad_dout (.A(dout_x4), .X(pad_dout));

    // enable: active low at the port
    sky130_fd_sc_hd__inv_1 u_oe_inv (.A(oe_n), .Y(oe));
    sky130_fd_sc_hd__nand2_1 u_oe_gate (.A(1'b1), .B(oe), .Y(oe_g));
    sky130_fd_sc_hd__inv_1 u_pad_oe (.A(oe_g), .Y(pad_oe));

    // shared pad: dout or a test value, driven while oe_n is low
    // The test value is tied high, so test_mode switches the pad while dout is
    // low. The enable is not timed, because the path deck can't follow a pad
    // that enters or leaves high impedance.
    sky130_fd_sc_hd__mux2_1 u_test_mux (.A0(dout), .A1(1'b1), .S(test_mode), .X(dout_test));
    sky130_fd_sc_hd__ebufn_1 u_pad_shared (.A(dout_test), .TE_B(oe_n), .Z(pad_shared));

    // Cells still to come join here as they are characterised: dlxtp_1
    // holding dout.
endmodule
