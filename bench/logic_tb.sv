// Trim register and LNA model testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS = 20.0;
    localparam logic [3:0] BLANK_CODE = 4'd6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       store_valid = 1'b0;
    logic [3:0] store_code = 4'd0;
    logic       write_enable = 1'b0;
    logic [3:0] write_code = 4'd0;
    logic [3:0] trim;
    logic       powered = 1'b0;
    real        icc_ma, gain_db, noise_nv, nf_db;
    logic       settled;
    int         failures = 0;
    int         checks = 0;

    lna_ctrl register (.clk(clk), .rst_n(rst_n), .store_valid(store_valid), .store_code(store_code),
                       .write_enable(write_enable), .write_code(write_code), .trim(trim));
    lna_model model (.powered(powered), .trim(trim), .icc_ma(icc_ma), .gain_db(gain_db),
                     .noise_nv(noise_nv), .nf_db(nf_db), .settled(settled));

    always #(CLOCK_NS / 2) clk = ~clk;

    // Checks
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("logic bench: FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_code(input logic [3:0] expected, input string what);
        check(trim === expected, $sformatf("%s: TRIM is %b, expected %b", what, trim, expected));
    endtask

    // The current that the model's parameters give for a code, worked out here
    function automatic real expected_icc_ma(input int code);
        return model.ICC_CODE0_MA + (model.ICC_CODE15_MA - model.ICC_CODE0_MA) * code / 15.0;
    endfunction

    task automatic check_current(input int code, input string what);
        real expected;
        expected = expected_icc_ma(code);
        check($abs(icc_ma - expected) <= 0.002 * expected,
              $sformatf("%s: supply current %.4f mA at code %0d, expected %.4f mA", what, icc_ma, code, expected));
    endtask

    // Interface
    task automatic write(input logic [3:0] code);
        @(negedge clk) begin write_code = code; write_enable = 1'b1; end
        @(negedge clk) write_enable = 1'b0;
    endtask

    task automatic reset(input logic valid, input logic [3:0] code);
        store_valid = valid;
        store_code  = code;
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic wait_settled();
        real limit_ns;
        limit_ns = 10.0 * (model.TAU_CODE_NS > model.TAU_POWER_NS ? model.TAU_CODE_NS : model.TAU_POWER_NS);
        fork : settling
            wait (settled === 1'b1);
            #(limit_ns) ;
        join_any
        disable settling;
        check(settled === 1'b1, "the model's supply current did not settle");

        // Let the last percent die away before the current is compared
        #(4.0 * model.TAU_CODE_NS);
    endtask

    initial begin
        int previous;
        real previous_icc_ma;

        // Power-up with a blank store
        $display("logic bench: power-up, blank store");
        powered = 1'b1;
        reset(1'b0, 4'd0);
        check_code(BLANK_CODE, "reset with a blank store");
        check(settled !== 1'b1, "the model settled at once after power-up");
        wait_settled();
        check_current(BLANK_CODE, "after power-up");

        // Writes of every code, each followed by the current
        $display("logic bench: writes of codes 0 to 15");
        previous_icc_ma = 0.0;
        for (int code = 0; code < 16; code++) begin
            write(code[3:0]);
            check_code(code[3:0], $sformatf("write of code %0d", code));
            wait_settled();
            check_current(code, $sformatf("write of code %0d", code));
            check(icc_ma > previous_icc_ma, $sformatf("the supply current does not rise at code %0d", code));
            previous_icc_ma = icc_ma;
        end

        // Writes in falling order, which a swapped bit would mix up
        $display("logic bench: writes of codes 15 to 0");
        for (int code = 15; code >= 0; code--) begin
            write(code[3:0]);
            check_code(code[3:0], $sformatf("write of code %0d", code));
        end

        // A held strobe-free bus changes nothing
        $display("logic bench: data without a strobe");
        write(4'd9);
        @(negedge clk) write_code = 4'd3;
        repeat (3) @(negedge clk);
        check_code(4'd9, "data without a strobe");

        // Timed response to a code change
        $display("logic bench: settling after a code change");
        write(4'd0);
        wait_settled();
        write(4'd15);
        check(settled !== 1'b1, "the model settled at once after a code change");
        wait_settled();
        check_current(15, "after the step from code 0 to 15");

        // Reset after a trim restores the stored code
        $display("logic bench: reset after a trim");
        write(4'd11);
        reset(1'b1, 4'd9);
        check_code(4'd9, "reset after a trim, store holding code 9");
        wait_settled();
        check_current(9, "after reset to the stored code");
        write(4'd2);
        reset(1'b0, 4'd9);
        check_code(BLANK_CODE, "reset after a trim, blank store");

        // A strobe during reset loses to the reset
        $display("logic bench: write during reset");
        store_valid = 1'b1;
        store_code  = 4'd4;
        @(negedge clk) begin rst_n = 1'b0; write_code = 4'd12; write_enable = 1'b1; end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        write_enable = 1'b0;
        @(negedge clk);
        check_code(4'd4, "write during reset");

        // Power cycle with a programmed store
        $display("logic bench: power cycle with a programmed store");
        powered = 1'b0;
        #(10.0 * model.TAU_CODE_NS);
        check(icc_ma < 0.01 * expected_icc_ma(0), "the supply current did not fall when unpowered");
        powered = 1'b1;
        reset(1'b1, 4'd13);
        check_code(4'd13, "power cycle, store holding code 13");
        wait_settled();
        check_current(13, "after the power cycle");

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("logic bench done");
        $finish;
    end

endmodule
