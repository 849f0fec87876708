module top ();
endmodule
