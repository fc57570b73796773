module toy (a,
    b,
    y);
 input a;
 input b;
 output y;
 wire net1;

 sky130_fd_sc_hd__nand2_1 _0_ (.A(a),
    .B(b),
    .Y(net1));
 sky130_fd_sc_hd__inv_1 output1 (.A(net1),
    .Y(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0 ();
endmodule
