`timescale 1ns / 1ps

module trim_search #(
    // clocks each bit waits for the bias before its decision
    parameter int SETTLE_CLOCKS = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ready,
    input  logic       above,
    output logic [4:0] trim,
    output logic       done
);

    // synchronisers
    logic [1:0] reset_sync, ready_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
            ready_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            ready_sync <= {ready_sync[0], bias_ready};
        end
    end

    wire start = reset_sync[1] && ready_sync[1];

    // successive approximation, MSB first
    logic       running;
    logic [2:0] bit_index;
    logic [2:0] phase;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            bit_index <= 3'd4;
            phase     <= '0;
            trim      <= '0;
            done      <= 1'b0;
        end else if (!done) begin
            if (!running) begin
                if (start) begin
                    running <= 1'b1;
                    trim[4] <= 1'b1;
                    phase   <= 3'd1;
                end
            end else if (phase == 0) begin
                trim[bit_index] <= 1'b1;
                phase <= 3'd1;
            end else if (phase == 3'(SETTLE_CLOCKS)) begin
                if (!above)
                    trim[bit_index] <= 1'b0;
                phase <= '0;
                if (bit_index == 0)
                    done <= 1'b1;
                else
                    bit_index <= bit_index - 3'd1;
            end else begin
                phase <= phase + 3'd1;
            end
        end
    end

endmodule
