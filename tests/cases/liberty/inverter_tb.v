// Testbench that toggles the inverter case and prints each change of Y with its time in ns.
`timescale 1ns / 1fs

module inverter_tb;
    reg A = 1'b1;
    wire Y;

    mv272__INV_1 dut (.A(A), .Y(Y));

    always @(Y) $display("Y %b %.6f", Y, $realtime);

    initial begin
        #1 A = 1'b0;
        #2 A = 1'b1;
        #2 $finish;
    end
endmodule
