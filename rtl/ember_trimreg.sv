// Trim register of one EMBER-SCALP channel. A 6-bit word is shifted in MSB first on rising
// edges of clk while le is low, and a rising edge with le high copies it to the holding
// register that drives the trim pins. sdo is the shift register's MSB retimed on the falling
// edge, so chained channels get half a clock period of hold margin against clock skew.
`timescale 1ns / 1ps

module ember_trimreg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       le,
    output logic       sdo,
    output logic [5:0] trim
);
    // c = 1, code 5: the full code that the trim finds at tt with 1.0 x
    localparam logic [5:0] DEFAULT_CODE = 6'b01_0101;

    logic [5:0] shift;
    logic [5:0] hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= DEFAULT_CODE;
            hold  <= DEFAULT_CODE;
        end else if (le) begin
            hold <= shift;
        end else begin
            shift <= {shift[4:0], sdi};
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sdo <= DEFAULT_CODE[5];
        else        sdo <= shift[5];
    end

    assign trim = hold;
endmodule
