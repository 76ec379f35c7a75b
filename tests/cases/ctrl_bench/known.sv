module known;
    initial begin
        $display("FAIL read of word 3 gave 0000, expected ffff at 10.000 ns");
        $display("failures = 1");
        $display("checks = 40");
        $display("reset_x = 5");
        $finish;
    end
endmodule
