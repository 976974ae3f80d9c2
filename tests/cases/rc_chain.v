// rc_chain: a 200 ps stage into a 500 ps stage
module rc_chain (a, y);
    input a;
    output y;
    wire middle;

    rc_fast u_fast (.A(a), .Y(middle));
    rc_slow u_slow (.A(middle), .Y(y));
endmodule
