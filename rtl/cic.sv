// Fifth-order CIC filter that decimates the bitstream by 20, from 50 MHz to 2.5 MS/s.
// Five integrators add din as +1 or -1 on every clock, and every 20th clock the last one's
// value goes down a chain of five combs, one comb a clock, so each sample is out four clocks
// after its decimation point. All registers wrap at 24 bits, which is exact because the
// output, at most 20^5 in magnitude, fits.

module cic #(
    parameter int WIDTH = 24
) (
    input  logic                    clk,
    input  logic                    reset_n,
    input  logic                    din,
    output logic signed [WIDTH-1:0] sample,
    output logic                    sample_valid
);
    localparam int ORDER = 5;
    localparam int RATIO = 20;

    logic [ORDER-1:0][WIDTH-1:0] integrator;
    logic [ORDER-1:0][WIDTH-1:0] comb;
    logic [ORDER-1:0][WIDTH-1:0] delayed;
    logic [ORDER-1:0][WIDTH-1:0] comb_in;
    logic [ORDER-1:0]            fire;
    logic [ORDER-2:0]            fire_next;
    logic [$clog2(RATIO)-1:0]    count;

    // integrators
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            integrator <= '0;
        else begin
            integrator[0] <= integrator[0] + (din ? WIDTH'(1) : {WIDTH{1'b1}});
            for (int k = 1; k < ORDER; k++)
                integrator[k] <= integrator[k] + integrator[k-1];
        end

    // decimation point and comb sequence
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            fire_next <= '0;
        end else begin
            count <= (count == RATIO - 1) ? '0 : count + 1'b1;
            fire_next <= {fire_next[ORDER-3:0], count == RATIO - 1};
        end

    assign fire = {fire_next, count == RATIO - 1};

    assign comb_in = {comb[ORDER-2:0], integrator[ORDER-1]};

    // combs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comb <= '0;
            delayed <= '0;
        end else
            for (int k = 0; k < ORDER; k++)
                if (fire[k]) begin
                    delayed[k] <= comb_in[k];
                    comb[k] <= comb_in[k] - delayed[k];
                end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            sample_valid <= 1'b0;
        else
            sample_valid <= fire[ORDER-1];

    assign sample = comb[ORDER-1];
endmodule
