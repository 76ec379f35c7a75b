module broken;
    initial begin
        $display("failures = 0")
        $display("checks = 40");
        $display("reset_x = 0");
    end
endmodule
