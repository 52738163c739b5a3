`timescale 1ns/10ps

// Functional views of the kit cells that sar_ctrl instantiates, for Icarus, which
// cannot read the kit's own Verilog (edge-sensitive paths with ifnone).

module sg13g2_nor2_1 (output logic Y, input logic A, B);
    assign Y = ~(A | B);
endmodule

module sg13g2_nor3_1 (output logic Y, input logic A, B, C);
    assign Y = ~(A | B | C);
endmodule

module sg13g2_nor2b_1 (output logic Y, input logic A, B_N);
    assign Y = ~A & B_N;
endmodule

module sg13g2_inv_4 (output logic Y, input logic A);
    assign Y = ~A;
endmodule

module sg13g2_buf_2 (output logic X, input logic A);
    assign X = A;
endmodule

module sg13g2_buf_4 (output logic X, input logic A);
    assign X = A;
endmodule

module sg13g2_buf_8 (output logic X, input logic A);
    assign X = A;
endmodule
