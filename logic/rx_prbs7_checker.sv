// Self-synchronising PRBS7 checker

module rx_prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        count_enable,
    input  logic        clear,
    input  logic        word_strobe,
    input  logic [31:0] word,
    output logic        locked,
    output logic [31:0] errors,
    output logic [31:0] bits
);

    // Words without a self-sync error before lock, errors in a word that drop it
    localparam int LockWords = 2;
    localparam int LoseErrors = 8;

    logic [6:0]  previous;
    logic [6:0]  reference;
    logic [1:0]  clean_words;
    logic [31:0] expected;
    logic [6:0]  reference_next;
    logic [31:0] self_errors;
    logic [31:0] locked_errors;
    logic [5:0]  error_count;
    logic [38:0] stream;

    rx_prbs7_generator generator (
        .state      (reference),
        .bits       (expected),
        .next_state (reference_next)
    );

    // Compare each bit with the two bits six and seven places before it
    assign stream = {previous, word};
    always_comb begin
        for (int k = 0; k < 32; k++) begin
            self_errors[k] = stream[k] ^ stream[k + 6] ^ stream[k + 7];
        end
    end

    assign locked_errors = expected ^ word;
    always_comb begin
        error_count = '0;
        for (int k = 0; k < 32; k++) begin
            error_count = error_count + 6'(locked_errors[k]);
        end
    end

    // Lock on clean words, then follow the own reference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous    <= '0;
            reference   <= '0;
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (!enable) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else if (word_strobe) begin
            previous <= word[6:0];
            if (locked) begin
                reference <= reference_next;
                if (error_count > 6'(LoseErrors)) begin
                    locked      <= 1'b0;
                    clean_words <= '0;
                end
            end else if (self_errors == '0) begin
                if (clean_words == 2'(LockWords - 1)) begin
                    locked    <= 1'b1;
                    reference <= word[6:0];
                end else begin
                    clean_words <= clean_words + 2'd1;
                end
            end else begin
                clean_words <= '0;
            end
        end
    end

    // Count while locked, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            bits   <= '0;
        end else if (clear) begin
            errors <= '0;
            bits   <= '0;
        end else if (enable && count_enable && locked && word_strobe) begin
            if (errors > 32'hffff_ffff - 32'(error_count)) begin
                errors <= 32'hffff_ffff;
            end else begin
                errors <= errors + 32'(error_count);
            end
            if (bits > 32'hffff_ffff - 32'd32) begin
                bits <= 32'hffff_ffff;
            end else begin
                bits <= bits + 32'd32;
            end
        end
    end

endmodule
