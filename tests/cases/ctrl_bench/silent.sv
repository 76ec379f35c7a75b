module silent;
    initial #10 $finish;
endmodule
