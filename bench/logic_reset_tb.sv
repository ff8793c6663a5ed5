// Trim register reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLOCK_NS = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       store_valid = 1'b0;
    logic [3:0] store_code = 4'd0;
    logic       write_enable = 1'b0;
    logic [3:0] write_code = 4'd0;
    logic [3:0] trim;
    int         unknown_outputs = 0;
    int         resets = 0;

    lna_ctrl register (.clk(clk), .rst_n(rst_n), .store_valid(store_valid), .store_code(store_code),
                       .write_enable(write_enable), .write_code(write_code), .trim(trim));

    always #(CLOCK_NS / 2) clk = ~clk;

    // Count unknown output bits after a reset of two clock edges
    task automatic reset_and_check(input logic valid, input logic [3:0] code);
        store_valid = valid;
        store_code  = code;
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        resets++;
        foreach (trim[bit_index])
            if (trim[bit_index] !== 1'b0 && trim[bit_index] !== 1'b1) unknown_outputs++;
        if ($isunknown(trim))
            $display("logic reset: TRIM is %b after reset %0d (store valid %b, code %0d)", trim, resets, valid, code);
    endtask

    initial begin
        // Power-up: every flop starts unknown
        $display("logic reset: power-up with a blank store");
        reset_and_check(1'b0, 4'd0);

        // Every stored code
        $display("logic reset: every stored code");
        for (int code = 0; code < 16; code++)
            reset_and_check(1'b1, code[3:0]);

        // Reset after a write
        $display("logic reset: reset after a write");
        @(negedge clk) begin write_code = 4'd13; write_enable = 1'b1; end
        @(negedge clk) write_enable = 1'b0;
        reset_and_check(1'b1, 4'd2);
        reset_and_check(1'b0, 4'd2);

        $display("logic reset: %0d resets", resets);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic reset done");
        $finish;
    end

endmodule
