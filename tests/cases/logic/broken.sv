module broken;
    initial begin
        $display("checks = 41")
    end
endmodule
