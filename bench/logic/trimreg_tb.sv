// Self-checking testbench of the trim register, two channels chained, for Verilator --binary --timing
`timescale 1ns / 1ps

module trimreg_tb;
    localparam logic [5:0] DEFAULT_CODE = 6'b01_0101;
    localparam real PERIOD = 50.0;
    localparam int OPERATIONS = 3000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sdi = 1'b0;
    logic le = 1'b0;
    logic sdo_first, sdo_second;
    logic [5:0] trim_first, trim_second;

    // channel 0 is nearest the tester, and channel 1 takes its sdo
    ember_trimreg first (
        .clk, .rst_n, .sdi, .le,
        .sdo (sdo_first),
        .trim(trim_first)
    );
    ember_trimreg second (
        .clk, .rst_n,
        .sdi (sdo_first),
        .le,
        .sdo (sdo_second),
        .trim(trim_second)
    );

    // Reference model
    // Each channel keeps the bits it has received, oldest first, and its word is the last six
    // of them with the oldest at the MSB. That is what "sent MSB first" means. Reset leaves the
    // default code in the list as if it had been sent.
    bit received[2][$];
    logic [5:0] latched[2];
    logic expected_sdo[2];

    function automatic logic [5:0] last_word(bit channel);
        logic [5:0] word;
        int size = received[channel].size();
        for (int age = 0; age < 6; age++) word[age] = received[channel][size - 1 - age];
        return word;
    endfunction

    function automatic void model_reset();
        for (int channel = 0; channel < 2; channel++) begin
            received[channel].delete();
            for (int bit_index = 5; bit_index >= 0; bit_index--)
                received[channel].push_back(DEFAULT_CODE[bit_index]);
            latched[channel] = DEFAULT_CODE;
            expected_sdo[channel] = DEFAULT_CODE[5];
        end
    endfunction

    // inputs as they were just before the rising edge, and no change under reset
    function automatic void model_rise(logic data, logic load);
        logic chained = expected_sdo[0];
        if (!rst_n) return;
        if (load) begin
            latched[0] = last_word(1'b0);
            latched[1] = last_word(1'b1);
        end else begin
            received[0].push_back(data);
            received[1].push_back(chained);
            for (int channel = 0; channel < 2; channel++)
                if (received[channel].size() > 6) void'(received[channel].pop_front());
        end
    endfunction

    function automatic void model_fall();
        if (!rst_n) return;
        expected_sdo[0] = last_word(1'b0)[5];
        expected_sdo[1] = last_word(1'b1)[5];
    endfunction

    // Checks
    int checks = 0;
    int failed = 0;

    function automatic void expect_equal(string what, logic [5:0] seen, logic [5:0] expected);
        checks++;
        if (seen !== expected) begin
            failed++;
            if (failed <= 20)
                $display("mismatch at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, expected);
        end
    endfunction

    function automatic void check_outputs();
        expect_equal("trim of channel 0", trim_first, latched[0]);
        expect_equal("trim of channel 1", trim_second, latched[1]);
        expect_equal("sdo of channel 0", {5'b0, sdo_first}, {5'b0, expected_sdo[0]});
        expect_equal("sdo of channel 1", {5'b0, sdo_second}, {5'b0, expected_sdo[1]});
    endfunction

    // Stimulus
    // One cycle starts with clk low: inputs change a quarter period before the rising edge
    // and are held until a quarter period after the falling edge.
    task automatic cycle(logic data, logic load);
        sdi = data;
        le  = load;
        #(PERIOD / 4);
        clk = 1'b1;
        model_rise(data, load);
        #1 check_outputs();
        #(PERIOD / 2 - 1);
        clk = 1'b0;
        model_fall();
        #1 check_outputs();
        #(PERIOD / 4 - 1);
    endtask

    task automatic write_word(logic [5:0] word);
        for (int bit_index = 5; bit_index >= 0; bit_index--) cycle(word[bit_index], 1'b0);
    endtask

    task automatic load_words();
        cycle(1'b0, 1'b1);
    endtask

    // a cycle with reset asserted asynchronously at offset_ns, some edges under reset, then
    // the release with clk low
    task automatic reset_in_cycle(logic data, int offset_ns, int edges_in_reset);
        sdi = data;
        le  = 1'b0;
        fork
            begin
                #(offset_ns);
                rst_n = 1'b0;
                model_reset();
                #1 check_outputs();
            end
            begin
                #(PERIOD / 4);
                clk = 1'b1;
                model_rise(data, 1'b0);
                #(PERIOD / 2);
                clk = 1'b0;
                model_fall();
                #(PERIOD / 4);
            end
        join
        for (int edge_index = 0; edge_index < edges_in_reset; edge_index++) cycle(data, 1'b0);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1 check_outputs();
        #(PERIOD * 3 / 4 - 1);
    endtask

    // xorshift32 with a fixed seed, so every run draws the same sequence
    logic [31:0] state = 32'h2545_f491;

    function automatic logic [31:0] draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int below(int limit);
        return int'(draw() % limit);
    endfunction

    logic [5:0] word_first, word_second;
    int steps;

    initial begin
        model_reset();
        rst_n = 1'b0;
        #(PERIOD / 4) check_outputs();
        #(PERIOD * 3 / 4);
        rst_n = 1'b1;

        // write to channel 0 alone, then the daisy chain with the last channel's word first
        write_word(6'b10_0011);
        load_words();
        expect_equal("written word on channel 0", trim_first, 6'b10_0011);
        write_word(6'b00_1110);
        write_word(6'b11_0100);
        load_words();
        expect_equal("chained word on channel 0", trim_first, 6'b11_0100);
        expect_equal("chained word on channel 1", trim_second, 6'b00_1110);

        for (int operation = 0; operation < OPERATIONS; operation++) begin
            case (below(6))
                0: begin
                    word_first = 6'(draw());
                    write_word(word_first);
                    load_words();
                    expect_equal("written word on channel 0", trim_first, word_first);
                end
                1: begin
                    word_first  = 6'(draw());
                    word_second = 6'(draw());
                    write_word(word_second);
                    write_word(word_first);
                    load_words();
                    expect_equal("chained word on channel 0", trim_first, word_first);
                    expect_equal("chained word on channel 1", trim_second, word_second);
                end
                2: begin
                    steps = 1 + below(10);
                    for (int step = 0; step < steps; step++) cycle(draw()[0], below(4) == 0);
                end
                3: begin
                    steps = 2 + below(4);
                    for (int step = 0; step < steps; step++) cycle(draw()[0], 1'b1);
                end
                4: begin
                    steps = below(6);
                    for (int step = 0; step < steps; step++) cycle(draw()[0], 1'b0);
                    reset_in_cycle(draw()[0], 2 + below(46), below(3));
                end
                default: begin
                    word_first = 6'(draw());
                    write_word(word_first);
                    steps = 1 + below(3);
                    for (int step = 0; step < steps; step++) load_words();
                    expect_equal("word held under le", trim_first, word_first);
                end
            endcase
        end

        $display("checks = %0d", checks);
        $display("failed = %0d", failed);
        $finish;
    end
endmodule
