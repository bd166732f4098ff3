`timescale 1ns / 1ps

module reset_test;

    localparam realtime PERIOD = 5.0;
    localparam int RESET_CLOCKS = 6;
    localparam int RUN_CLOCKS = 45;

    logic        clk;
    logic        rst_n;
    logic        bias_ready;
    logic        replica;
    logic [15:0] fine;
    logic [3:0]  coarse;
    wire  [5:0]  code;
    wire         over, under;
    wire  [4:0]  trim;
    wire         done;

    bilfold_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .bias_ready(bias_ready),
        .fine      (fine),
        .coarse    (coarse),
        .replica   (replica),
        .code      (code),
        .over      (over),
        .under     (under),
        .trim      (trim),
        .done      (done)
    );

    wire [13:0] outputs = {done, trim, under, over, code};
    bit  [13:0] unknown = '0;
    int         instants = 0;

    function automatic string output_name(input int index);
        if (index < 6)  return $sformatf("code[%0d]", index);
        if (index == 6) return "over";
        if (index == 7) return "under";
        if (index < 13) return $sformatf("trim[%0d]", index - 8);
        return "done";
    endfunction

    task automatic sample(input string phase);
        instants++;
        for (int index = 0; index < 14; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown: %s %s at %0.1f ns", output_name(index), phase, $realtime);
            end
    endtask

    task automatic sample_clocks(input int clocks, input string phase);
        repeat (clocks) begin
            @(negedge clk);
            #0.1;
            sample(phase);
            @(posedge clk);
            #0.1;
            sample(phase);
        end
    endtask

    // clock from 20 ns, first with reset still unknown
    initial begin
        #20.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #31.0;
        rst_n = 1'b0;
        sample_clocks(RESET_CLOCKS, "in reset with every other input unknown");

        // inputs known, reset released, then the search started
        fine = 16'h00ff;
        coarse = 4'b0011;
        replica = 1'b0;
        bias_ready = 1'b0;
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        sample_clocks(4, "after reset release");
        bias_ready = 1'b1;
        replica = 1'b1;
        sample_clocks(RUN_CLOCKS, "in the search");

        $display("checked_instants = %0d", instants);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #1e4;
        $fatal(1, "the reset test did not finish within 10 us of simulated time");
    end

endmodule
