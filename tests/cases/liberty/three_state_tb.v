// Testbench that enables and disables the three-state case from each driven level and prints each change of Z.
`timescale 1ns / 1fs

module three_state_tb;
    reg A = 1'b1;
    reg TE_B = 1'b1;
    wire Z;

    mv272__EBUFN_2 dut (.A(A), .TE_B(TE_B), .Z(Z));

    always @(Z) $display("Z %b %.6f", Z, $realtime);

    initial begin
        #1 TE_B = 1'b0;
        #2 TE_B = 1'b1;
        #2 A = 1'b0;
        #2 TE_B = 1'b0;
        #2 TE_B = 1'b1;
        #2 $finish;
    end
endmodule
