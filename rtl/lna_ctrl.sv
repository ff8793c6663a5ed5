// LNA trim register

`timescale 1ns / 1ps

module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       store_valid,
    input  logic [3:0] store_code,
    input  logic       write_enable,
    input  logic [3:0] write_code,
    output logic [3:0] trim
);

    // Code used when the trim store has never been programmed
    localparam logic [3:0] BLANK_CODE = 4'd6;

    // Load the stored code in reset, else take writes
    always_ff @(posedge clk) begin
        if (!rst_n)
            trim <= store_valid ? store_code : BLANK_CODE;
        else if (write_enable)
            trim <= write_code;
    end

endmodule
