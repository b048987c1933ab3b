// Chain test: five sg13g2_inv_1 in series, each output also driving three sg13g2_nand2_2 fanout loads
module fanout_chain (in, out);
    input in;
    output out;
    wire n1, n2, n3, n4;
    wire y1_1, y1_2, y1_3,
        y2_1, y2_2, y2_3,
        y3_1, y3_2, y3_3,
        y4_1, y4_2, y4_3,
        y5_1, y5_2, y5_3;

    // Stages
    sg13g2_inv_1 u1 (.A(in), .Y(n1));
    sg13g2_inv_1 u2 (.A(n1), .Y(n2));
    sg13g2_inv_1 u3 (.A(n2), .Y(n3));
    sg13g2_inv_1 u4 (.A(n3), .Y(n4));
    sg13g2_inv_1 u5 (.A(n4), .Y(out));

    // Three fanout loads on each stage output, each B tied high and each Y on its own net
    sg13g2_nand2_2 f1_1 (.A(n1), .B(1'b1), .Y(y1_1));
    sg13g2_nand2_2 f1_2 (.A(n1), .B(1'b1), .Y(y1_2));
    sg13g2_nand2_2 f1_3 (.A(n1), .B(1'b1), .Y(y1_3));
    sg13g2_nand2_2 f2_1 (.A(n2), .B(1'b1), .Y(y2_1));
    sg13g2_nand2_2 f2_2 (.A(n2), .B(1'b1), .Y(y2_2));
    sg13g2_nand2_2 f2_3 (.A(n2), .B(1'b1), .Y(y2_3));
    sg13g2_nand2_2 f3_1 (.A(n3), .B(1'b1), .Y(y3_1));
    sg13g2_nand2_2 f3_2 (.A(n3), .B(1'b1), .Y(y3_2));
    sg13g2_nand2_2 f3_3 (.A(n3), .B(1'b1), .Y(y3_3));
    sg13g2_nand2_2 f4_1 (.A(n4), .B(1'b1), .Y(y4_1));
    sg13g2_nand2_2 f4_2 (.A(n4), .B(1'b1), .Y(y4_2));
    sg13g2_nand2_2 f4_3 (.A(n4), .B(1'b1), .Y(y4_3));
    sg13g2_nand2_2 f5_1 (.A(out), .B(1'b1), .Y(y5_1));
    sg13g2_nand2_2 f5_2 (.A(out), .B(1'b1), .Y(y5_2));
    sg13g2_nand2_2 f5_3 (.A(out), .B(1'b1), .Y(y5_3));
endmodule
