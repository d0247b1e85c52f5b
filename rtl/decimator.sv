// Decimation filter from the modulator's 50 MHz bitstream to 20-bit words at 1.25 MS/s.
// din is sampled on the falling clock edge, a fifth-order CIC decimates it by 20, and a
// droop-compensating FIR on one shared multiplier-accumulator decimates by 2 more. A bitstream
// of all ones reads +393216, words saturate at +-(2^19 - 1), and valid is high for one clock
// with each new word.

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    output logic [19:0] pcm,
    output logic        valid
);
    logic        reset_n;
    logic        din_sampled;
    logic        din_registered;
    logic [23:0] sample;
    logic        sample_valid;

    reset_sync reset_synchroniser (
        .clk     (clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    // din on the falling edge
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            din_sampled <= 1'b0;
        else
            din_sampled <= din;

    // We take the bit again on the rising edge, so that the first integrator's 24-bit add has
    // a whole clock period rather than the half after the falling edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            din_registered <= 1'b0;
        else
            din_registered <= din_sampled;

    cic #(.WIDTH(24)) cic_filter (
        .clk          (clk),
        .reset_n      (reset_n),
        .din          (din_registered),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

    fir #(.SAMPLE_WIDTH(24), .PCM_WIDTH(20)) fir_filter (
        .clk          (clk),
        .reset_n      (reset_n),
        .sample       (sample),
        .sample_valid (sample_valid),
        .pcm          (pcm),
        .valid        (valid)
    );
endmodule
