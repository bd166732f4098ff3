module counts;
    initial begin
        #10;
        $display("failure: case one");
        $display("failure: case two");
        $display("failure: case three");
        $display("checks = 41");
        $display("failures = 3");
        $finish;
    end
endmodule
