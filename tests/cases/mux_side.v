// A mux whose select arc is held while A0 carries the path
module mux_side (a, s, y);
    input a;
    input s;
    output y;
    wire a_late, x;

    sky130_fd_sc_hd__buf_1 u_late (.A(a), .X(a_late));
    sky130_fd_sc_hd__mux2_1 u_mux (.A0(a_late), .A1(1'b1), .S(s), .X(x));
    sky130_fd_sc_hd__inv_1 u_out (.A(x), .Y(y));
endmodule
