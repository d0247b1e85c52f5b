// Droop-compensating low-pass FIR that decimates the CIC's samples by 2, to 1.25 MS/s.
// Every second sample starts a pass over the 20 symmetric tap pairs of the 40-tap delay line,
// one pair a clock: the pair is read, added, and its product with the coefficient is summed
// into a carry-save accumulator through one Wallace tree, so no carry runs further than the
// pre-adder's 25 bits in a clock. The sum is then resolved in two halves, rounded to 20 bits
// and saturated, and valid is high for the clock after the new word is written.

module fir #(
    parameter int SAMPLE_WIDTH = 24,
    parameter int PCM_WIDTH = 20
) (
    input  logic                           clk,
    input  logic                           reset_n,
    input  logic signed [SAMPLE_WIDTH-1:0] sample,
    input  logic                           sample_valid,
    output logic signed [PCM_WIDTH-1:0]    pcm,
    output logic                           valid
);
    localparam int TAPS = 40;
    localparam int PAIRS = TAPS / 2;
    localparam int COEFFICIENT_WIDTH = 19;
    localparam int SIGN = COEFFICIENT_WIDTH - 1;
    localparam int TERMS = COEFFICIENT_WIDTH + 3;
    localparam int PAIR_WIDTH = SAMPLE_WIDTH + 1;
    localparam int WIDTH = 44;
    localparam int HALF_WIDTH = WIDTH / 2;
    localparam int SHIFT = 21;
    localparam int ROUNDED_WIDTH = WIDTH - SHIFT;
    localparam int LIMIT = 2 ** (PCM_WIDTH - 1) - 1;

    localparam logic [WIDTH-1:0] HALF = WIDTH'(1) << (SHIFT - 1);

    logic [TAPS-1:0][SAMPLE_WIDTH-1:0]   taps;
    logic                                second;
    logic                                reading;
    logic [$clog2(PAIRS)-1:0]            address;
    logic signed [COEFFICIENT_WIDTH-1:0] coefficient;

    logic signed [SAMPLE_WIDTH-1:0]      near, far;
    logic signed [COEFFICIENT_WIDTH-1:0] read_coefficient;
    logic                                read_valid, read_first, read_last;

    logic signed [PAIR_WIDTH-1:0]        pair_sum;
    logic signed [COEFFICIENT_WIDTH-1:0] pair_coefficient;
    logic                                pair_valid, pair_first, pair_last;

    logic [WIDTH-1:0]                    pair_term, base_sum, base_carry, next_sum, next_carry;
    logic [TERMS-1:0][WIDTH-1:0]         terms;
    logic [WIDTH-1:0]                    sum, carry;
    logic                                sum_ready;

    logic [HALF_WIDTH-1:0]               total_low;
    logic                                low_carry;
    logic [HALF_WIDTH-1:0]               upper_sum, upper_carry;
    logic                                low_ready;
    logic signed [ROUNDED_WIDTH-1:0]     rounded;
    logic                                rounded_ready;

    fir_coefficients rom (
        .address     (address),
        .coefficient (coefficient)
    );

    // delay line and pass control
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            taps <= '0;
            second <= 1'b0;
            reading <= 1'b0;
            address <= '0;
        end else begin
            if (sample_valid) begin
                taps <= {taps[TAPS-2:0], sample};
                second <= !second;
            end

            // A pass reads its last pair on the edge that shifts the next sample in, which
            // still sees the taps from before the shift.
            if (sample_valid && second) begin
                reading <= 1'b1;
                address <= '0;
            end else if (reading) begin
                reading <= (address != PAIRS - 1);
                address <= address + 1'b1;
            end
        end

    // pair read
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            near <= '0;
            far <= '0;
            read_coefficient <= '0;
            read_valid <= 1'b0;
            read_first <= 1'b0;
            read_last <= 1'b0;
        end else begin
            if (reading) begin
                near <= taps[address];
                far <= taps[TAPS-1-address];
                read_coefficient <= coefficient;
            end
            read_valid <= reading;
            read_first <= address == 0;
            read_last <= address == PAIRS - 1;
        end

    // pre-adder
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pair_sum <= '0;
            pair_coefficient <= '0;
            pair_valid <= 1'b0;
            pair_first <= 1'b0;
            pair_last <= 1'b0;
        end else begin
            if (read_valid) begin
                pair_sum <= near + far;
                pair_coefficient <= read_coefficient;
            end
            pair_valid <= read_valid;
            pair_first <= read_first;
            pair_last <= read_last;
        end

    // Multiply-accumulate in carry-save form, one row of the pair for each coefficient bit.
    // The sign bit weighs -2^18, and -P 2^18 is (~P) 2^18 plus 2^18, so that row is inverted
    // and a correction term adds the 2^18. The rounding constant rides in the first pair's sum.
    assign pair_term = WIDTH'(pair_sum);
    assign base_sum = pair_first ? HALF : sum;
    assign base_carry = pair_first ? '0 : carry;

    for (genvar k = 0; k < SIGN; k++) begin : row
        assign terms[k] = pair_coefficient[k] ? pair_term << k : '0;
    end

    assign terms[SIGN] = pair_coefficient[SIGN] ? ~pair_term << SIGN : '0;
    assign terms[SIGN+1] = WIDTH'(pair_coefficient[SIGN]) << SIGN;
    assign terms[SIGN+2] = base_sum;
    assign terms[SIGN+3] = base_carry;

    compressor_tree #(.TERMS(TERMS), .WIDTH(WIDTH)) tree (
        .terms (terms),
        .sum   (next_sum),
        .carry (next_carry)
    );

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sum <= '0;
            carry <= '0;
            sum_ready <= 1'b0;
        end else begin
            if (pair_valid) begin
                sum <= next_sum;
                carry <= next_carry;
            end
            sum_ready <= pair_valid && pair_last;
        end

    // carry-propagate add in two halves
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            total_low <= '0;
            low_carry <= 1'b0;
            upper_sum <= '0;
            upper_carry <= '0;
            low_ready <= 1'b0;
            rounded <= '0;
            rounded_ready <= 1'b0;
        end else begin
            if (sum_ready) begin
                {low_carry, total_low} <= sum[HALF_WIDTH-1:0] + carry[HALF_WIDTH-1:0];
                upper_sum <= sum[WIDTH-1:HALF_WIDTH];
                upper_carry <= carry[WIDTH-1:HALF_WIDTH];
            end
            low_ready <= sum_ready;

            if (low_ready)
                rounded <= {upper_sum + upper_carry + low_carry, total_low[HALF_WIDTH-1]};
            rounded_ready <= low_ready;
        end

    // saturation
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pcm <= '0;
            valid <= 1'b0;
        end else begin
            valid <= rounded_ready;
            if (rounded_ready) begin
                if (rounded > LIMIT)
                    pcm <= PCM_WIDTH'(LIMIT);
                else if (rounded < -LIMIT)
                    pcm <= PCM_WIDTH'(-LIMIT);
                else
                    pcm <= PCM_WIDTH'(rounded);
            end
        end
endmodule
