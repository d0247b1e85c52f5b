// Self-checking bench: the bit-true model's bits into decimator, every word against the model's

`timescale 1ns / 1ps

module decimator_tb;
    localparam int MAX_BITS = 1 << 20;
    localparam int MAX_WORDS = MAX_BITS / 40;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        din = 1'b0;
    logic [19:0] pcm;
    logic        valid;

    logic  stimulus [MAX_BITS];
    int    expected_clock [MAX_WORDS];
    int    expected_word [MAX_WORDS];
    int    bit_count = 0;
    int    word_count = 0;
    int    step = -1;
    int    edge_count = 0;
    int    compared = 0;
    int    failures = 0;
    int    latency = -1;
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
        if (!$value$plusargs("step=%d", step))
            $fatal(1, "error: no +step edge");
        if (bit_count == 0 || word_count == 0)
            $fatal(1, "error: %0d bits and %0d words read", bit_count, word_count);
    endtask

    // every word against the model's, by value and by the edge it comes on
    always @(negedge clk)
        if (running && valid !== 1'b0) begin
            if (compared >= word_count || valid !== 1'b1 || expected_clock[compared] != edge_count
                    || $signed(pcm) !== expected_word[compared]) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch: edge %0d valid %b pcm %0d, model word %0d at edge %0d", edge_count, valid,
                             $signed(pcm), expected_word[compared], expected_clock[compared]);
            end
            if (latency < 0 && step >= 0 && edge_count > step && $signed(pcm) >= 0)
                latency = edge_count - step;
            compared++;
        end

    initial begin
        load();

        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        din = stimulus[0];
        running = 1'b1;
        for (int k = 1; k <= bit_count; k++) begin
            @(posedge clk);
            edge_count = k;
            #2 if (k < bit_count) din = stimulus[k];
        end
        @(negedge clk);
        #1 running = 1'b0;

        // words the RTL never gave
        if (compared < word_count)
            failures += word_count - compared;

        $display("bits = %0d", bit_count);
        $display("words = %0d", compared);
        $display("failures = %0d", failures);
        $display("latency = %0d", latency);
        $finish;
    end
endmodule
