// Self-synchronising PRBS7 checker

module rx_prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        count_enable,
    input  logic        clear,
    input  logic        word_strobe,
    input  logic [31:0] word,
    input  logic [31:0] word_next,
    input  logic        word_load,
    output logic        locked,
    output logic        word_error,
    output logic [31:0] errors,
    output logic [31:0] bits
);

    // Words without a self-sync error before lock, errors in a word that drop it
    localparam int LockWords = 2;
    localparam int LoseErrors = 8;

    logic [6:0]  previous;
    logic [1:0]  clean_words;
    logic [31:0] expected;
    logic [6:0]  seed;
    logic [31:0] expected_next;
    logic [31:0] self_errors;
    logic [31:0] locked_errors;
    logic [1:0][4:0] half_errors;
    logic [38:0] stream;
    logic [1:0][4:0] word_half_errors;
    logic [5:0]  word_errors;
    logic        word_clean;
    logic [6:0]  errors_low;
    logic [25:0] errors_high;
    logic [26:0] bits_high;

    // Keep the expected word itself, whose last seven bits are the state of
    // the next one
    rx_prbs7_generator generator (
        .state (seed),
        .bits  (expected_next)
    );

    assign seed = locked ? expected[6:0] : word[6:0];

    // Check the next word while it is being packed, a clock before the strobe
    // that uses the result. Compare each bit with the two bits six and seven
    // places before it, and with the reference.
    assign stream = {previous, word_next};
    always_comb begin
        for (int k = 0; k < 32; k++) begin
            self_errors[k] = stream[k] ^ stream[k + 6] ^ stream[k + 7];
        end
    end

    // Count the errors of each half word, and add the halves at the strobe
    assign locked_errors = expected ^ word_next;
    always_comb begin
        half_errors = '0;
        for (int k = 0; k < 32; k++) begin
            half_errors[k / 16] = half_errors[k / 16] + 5'(locked_errors[k]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_half_errors <= '0;
            word_clean       <= 1'b0;
        end else if (word_load) begin
            word_half_errors <= half_errors;
            word_clean       <= self_errors == '0;
        end
    end

    assign word_errors = 6'(word_half_errors[0]) + 6'(word_half_errors[1]);

    // Lock on clean words, then follow the own reference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous    <= '0;
            expected    <= '0;
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (!enable) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (word_strobe) begin
            previous <= word[6:0];
            if (locked) begin
                expected <= expected_next;
                if (word_errors > 6'(LoseErrors)) begin
                    locked      <= 1'b0;
                    clean_words <= '0;
                end
            end else if (word_clean) begin
                if (clean_words == 2'(LockWords - 1)) begin
                    locked   <= 1'b1;
                    expected <= expected_next;
                end else begin
                    clean_words <= clean_words + 2'd1;
                end
            end else begin
                clean_words <= '0;
            end
        end
    end

    // Mark each word that was not checked or held an error, for the margin scan
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_error <= 1'b1;
        end else if (word_strobe) begin
            word_error <= !enable || !locked || word_errors != 6'd0;
        end
    end

    // Count while locked, saturating where the sum carries out. The carry
    // out of the low bits only selects the upper bits plus one, which are
    // formed beside it.
    assign errors_low  = 7'(errors[5:0]) + 7'(word_errors);
    assign errors_high = errors[31:6] + 26'd1;
    assign bits_high   = bits[31:5] + 27'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            bits   <= '0;
        end else if (clear) begin
            errors <= '0;
            bits   <= '0;
        end else if (enable && count_enable && locked && word_strobe) begin
            if (errors_low[6] && &errors[31:6]) begin
                errors <= 32'hffff_ffff;
            end else begin
                errors <= {errors_low[6] ? errors_high : errors[31:6], errors_low[5:0]};
            end
            bits <= &bits[31:5] ? 32'hffff_ffff : {bits_high, bits[4:0]};
        end
    end

endmodule
