// Chain test: eight stages, sg13g2_inv_1 and sg13g2_nand2_2 in turn
module chain (in, out);
    input in;
    output out;
    wire n1, n2, n3, n4, n5, n6, n7;

    // Tie each NAND2's B high
    sg13g2_inv_1 u1 (.A(in), .Y(n1));
    sg13g2_nand2_2 u2 (.A(n1), .B(1'b1), .Y(n2));
    sg13g2_inv_1 u3 (.A(n2), .Y(n3));
    sg13g2_nand2_2 u4 (.A(n3), .B(1'b1), .Y(n4));
    sg13g2_inv_1 u5 (.A(n4), .Y(n5));
    sg13g2_nand2_2 u6 (.A(n5), .B(1'b1), .Y(n6));
    sg13g2_inv_1 u7 (.A(n6), .Y(n7));
    sg13g2_nand2_2 u8 (.A(n7), .B(1'b1), .Y(out));
endmodule
