// A mux whose data inputs come from one input and its complement, so that
// only the held level of a tells which S to X arc applies
module mux_when (a, s, y);
    input a;
    input s;
    output y;
    wire a_late, a_flip, x;

    sky130_fd_sc_hd__buf_1 u_late (.A(a), .X(a_late));
    sky130_fd_sc_hd__inv_1 u_flip (.A(a), .Y(a_flip));
    sky130_fd_sc_hd__mux2_1 u_mux (.A0(a_late), .A1(a_flip), .S(s), .X(x));
    sky130_fd_sc_hd__inv_1 u_out (.A(x), .Y(y));
endmodule
