module stops;
    initial begin
        #10;
        $display("checks = 41");
        $fatal(1, "watchdog");
    end
endmodule
