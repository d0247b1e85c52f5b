// Reset test: rst_n asserted at several points of the count, outputs checked around each reset

`timescale 1ns / 1ps

module reset_tb;
    localparam int MAX_BITS = 1 << 16;
    localparam int MAX_WORDS = MAX_BITS / 40;
    localparam int WORDS_BEFORE_RESET = 8;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        din = 1'b0;
    logic [19:0] pcm;
    logic        valid;

    logic  stimulus [MAX_BITS];
    int    expected_clock [MAX_WORDS];
    int    expected_word [MAX_WORDS];
    int    bit_count = 0;
    int    word_count = 0;
    int    edge_count = 0;
    int    word_index = 0;
    int    unknowns = 0;
    int    output_errors = 0;
    int    restart_mismatches = 0;
    int    restart_words = 0;
    int    resets = 0;
    bit    running = 1'b0;

    decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .pcm   (pcm),
        .valid (valid)
    );

    always #10 clk = ~clk;

    `include "model_files.svh"

    task automatic load();
        read_model_files();
        if (word_count <= WORDS_BEFORE_RESET)
            $fatal(1, "error: %0d bits and %0d words read", bit_count, word_count);
    endtask

    function automatic int unknown_bits();
        int count = 0;
        for (int k = 0; k < 20; k++)
            if ($isunknown(pcm[k]))
                count++;
        if ($isunknown(valid))
            count++;
        return count;
    endfunction

    // outputs at every clock edge: known after the release, 0 and low during reset
    always @(posedge clk or negedge clk)
        if (rst_n === 1'b1)
            unknowns += unknown_bits();
        else if (pcm !== '0 || valid !== 1'b0)
            output_errors++;

    // words after each release against a fresh start
    always @(negedge clk)
        if (running && rst_n === 1'b1 && valid !== 1'b0) begin
            if (word_index >= word_count || valid !== 1'b1 || expected_clock[word_index] != edge_count
                    || $signed(pcm) !== expected_word[word_index]) begin
                restart_mismatches++;
                if (restart_mismatches <= SHOWN)
                    $display("mismatch after reset %0d: edge %0d valid %b pcm %0d, model word %0d at edge %0d",
                             resets, edge_count, valid, $signed(pcm), expected_word[word_index],
                             expected_clock[word_index]);
            end
            word_index++;
            restart_words++;
        end

    // din from the start of the stimulus after each release
    always @(posedge clk)
        if (running && rst_n === 1'b1) begin
            edge_count++;
            #2 din = (edge_count < bit_count) ? stimulus[edge_count] : 1'b0;
        end

    // rst_n falls delay ns after a rising edge and is held for cycles edges; it rises 2 ns after
    // the last of them
    task automatic apply_reset(input int delay, input int cycles);
        #(delay) rst_n = 1'b0;
        running = 1'b0;
        resets++;
        #1 if (pcm !== '0 || valid !== 1'b0)
            output_errors++;
        repeat (cycles) @(posedge clk);
        #2 rst_n = 1'b1;
        edge_count = 0;
        word_index = 0;
        din = stimulus[0];
        running = 1'b1;
    endtask

    task automatic wait_words();
        wait (word_index >= WORDS_BEFORE_RESET);
        @(posedge clk);
    endtask

    initial begin
        // power-up, rst_n falling before the first clock edge
        #1 rst_n = 1'b0;
        load();
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        din = stimulus[0];
        running = 1'b1;

        // mid CIC phase
        wait_words();
        while (dut.cic_filter.count != 10)
            @(posedge clk);
        apply_reset(3, 3);

        // mid FIR accumulation
        wait_words();
        while (!(dut.fir_filter.pair_valid && !dut.fir_filter.pair_first && !dut.fir_filter.pair_last))
            @(posedge clk);
        repeat (7) @(posedge clk);
        apply_reset(7, 2);

        // in the comb chain
        wait_words();
        while (!dut.cic_filter.fire[2])
            @(posedge clk);
        apply_reset(5, 1);

        // while valid is high, and held for a single clock
        wait_words();
        while (valid !== 1'b1)
            @(posedge clk);
        apply_reset(1, 1);

        // a pulse shorter than a clock, just before the falling edge that samples din
        wait_words();
        repeat (13) @(posedge clk);
        #9 rst_n = 1'b0;
        running = 1'b0;
        resets++;
        #0.25 if (pcm !== '0 || valid !== 1'b0)
            output_errors++;
        #0.25 rst_n = 1'b1;
        edge_count = 0;
        word_index = 0;
        din = stimulus[0];
        running = 1'b1;

        // last run, then the end of the stimulus
        wait_words();
        repeat (4 * 40) @(posedge clk);
        running = 1'b0;

        $display("resets = %0d", resets);
        $display("restart_words = %0d", restart_words);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_output_errors = %0d", output_errors);
        $display("restart_mismatches = %0d", restart_mismatches);
        $finish;
    end
endmodule
