// Reset test of the trim register for Icarus, with unknown and toggling inputs before reset
`timescale 1ns / 1ps

module trimreg_reset_tb;
    localparam logic [5:0] DEFAULT_CODE = 6'b01_0101;
    localparam real PERIOD = 50.0;
    localparam logic [5:0] WORD = 6'b10_1100;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sdi = 1'bx;
    logic le = 1'bx;
    logic sdo;
    logic [5:0] trim;

    ember_trimreg dut (.clk, .rst_n, .sdi, .le, .sdo, .trim);

    // Sampler
    // Every bit of trim and sdo is sampled each nanosecond from the reset's assertion on. A
    // known bit that differs from the default code while reset is asserted counts as wrong.
    bit counting = 1'b0;
    int samples = 0;
    int unknowns = 0;
    int wrong = 0;

    logic [6:0] outputs;
    assign outputs = {sdo, trim};

    always #1 if (counting) begin
        samples++;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(outputs[bit_index])) unknowns++;
        if (rst_n === 1'b0) begin
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (trim[bit_index] !== DEFAULT_CODE[bit_index] && !$isunknown(trim[bit_index])) wrong++;
            if (sdo !== DEFAULT_CODE[5] && !$isunknown(sdo)) wrong++;
        end
    end

    // clock free-running from 100 ns
    bit clock_on = 1'b0;
    initial begin
        #100 clock_on = 1'b1;
        clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            if (clock_on) clk = ~clk;
        end
    end

    task automatic cycle(logic data, logic load);
        @(negedge clk);
        #(PERIOD / 4);
        sdi = data;
        le  = load;
    endtask

    initial begin
        // everything unknown, then a clock under unknown data and load
        #300;

        // known data toggling with le pulses, still before reset
        for (int step = 0; step < 8; step++) cycle(step[0], step % 3 == 2);

        // reset asserted while clk is high, inputs unknown again under it
        @(posedge clk);
        #7 rst_n = 1'b0;
        #0.01 counting = 1'b1;
        sdi = 1'bx;
        le  = 1'bx;
        repeat (6) @(posedge clk);

        // release with clk low and known inputs, then a quiet stretch without edges
        @(negedge clk);
        #(PERIOD / 4);
        sdi = 1'b0;
        le  = 1'b0;
        clock_on = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #200;
        clock_on = 1'b1;

        // one write of a known word
        for (int bit_index = 5; bit_index >= 0; bit_index--) cycle(WORD[bit_index], 1'b0);
        cycle(1'b0, 1'b1);
        cycle(1'b0, 1'b0);
        repeat (2) @(negedge clk);
        counting = 1'b0;

        $display("samples = %0d", samples);
        $display("wrong = %0d", wrong);
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
