// Vertical margin scan

module rx_margin_scan (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             training,
    input  logic             clear,
    input  logic             word_strobe,
    input  logic             word_error,
    input  logic [7:0]       window,
    input  logic [5:0][6:0]  trained,
    output logic             scanning,
    output logic             done,
    output logic [5:0]       select,
    output logic [6:0]       code,
    output logic [5:0][15:0] margin
);

    // Words discarded after a code change, as in training
    localparam int FlushWords = 4;

    typedef enum logic [1:0] {
        Idle,
        Begin,
        Measure
    } stage_t;

    stage_t     stage;
    logic [2:0] slicer;
    logic       upward;
    logic [6:0] distance;
    logic [8:0] words;
    logic [8:0] last_word;
    logic       judged;
    logic       closing;
    logic [2:0] written_slicer;
    logic       written_upward;

    // The checker marks a word at its strobe, so judge it one clock later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            judged    <= 1'b0;
            last_word <= '0;
        end else begin
            judged    <= word_strobe;
            last_word <= 9'(FlushWords) + 9'(window) - 9'd1;
        end
    end

    // Trained code of the slicer under scan, and the range ends in two's complement
    logic [6:0] origin;
    logic       origin_at_end;
    logic       code_at_end;

    assign origin        = trained[slicer];
    assign origin_at_end = upward ? origin == 7'h3f : origin == 7'h40;
    assign code_at_end   = upward ? code == 7'h3f : code == 7'h40;

    // Record one direction's codes without errors and whether it reached the
    // range end, into the half of MARGINn that the direction owns. Every scan
    // writes every half, so the margins are not cleared, and they are valid
    // while done is high.
    logic       recording;
    logic [7:0] result;

    task automatic record(input logic [6:0] codes, input logic reached_end);
        recording <= 1'b1;
        result    <= {reached_end, codes};
    endtask

    logic [95:0] margin_bits;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            margin_bits <= '0;
        end else if (recording) begin
            margin_bits[{written_slicer, written_upward, 3'b000} +: 8] <= result;
        end
    end

    assign margin = margin_bits;

    // Restore the slicer, then take the other direction or the next slicer
    task automatic advance();
        select         <= '0;
        written_slicer <= slicer;
        written_upward <= upward;
        if (!upward) begin
            upward <= 1'b1;
            stage  <= Begin;
        end else if (slicer == 3'd5) begin
            stage   <= Idle;
            closing <= 1'b1;
        end else begin
            slicer <= slicer + 3'd1;
            upward <= 1'b0;
            stage  <= Begin;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage          <= Idle;
            scanning       <= 1'b0;
            done           <= 1'b0;
            select         <= '0;
            code           <= '0;
            slicer         <= '0;
            upward         <= 1'b0;
            distance       <= '0;
            words          <= '0;
            recording      <= 1'b0;
            closing        <= 1'b0;
            result         <= '0;
            written_slicer <= '0;
            written_upward <= 1'b0;
        end else if (clear) begin
            // A new training makes the last map stale
            stage     <= Idle;
            scanning  <= 1'b0;
            done      <= 1'b0;
            select    <= '0;
            recording <= 1'b0;
            closing   <= 1'b0;
        end else begin
            // End once the last result is written
            recording <= 1'b0;
            closing   <= 1'b0;
            if (closing) begin
                scanning <= 1'b0;
                done     <= 1'b1;
            end
            case (stage)
                Idle: begin
                    if (start && !training) begin
                        stage    <= Begin;
                        scanning <= 1'b1;
                        done     <= 1'b0;
                        slicer   <= '0;
                        upward   <= 1'b0;
                    end
                end

                Begin: begin
                    // Step one code away from the trained code, unless it sits at the end
                    if (origin_at_end) begin
                        record(7'd0, 1'b1);
                        advance();
                    end else begin
                        code     <= upward ? origin + 7'd1 : origin - 7'd1;
                        distance <= 7'd1;
                        select   <= 6'b1 << slicer;
                        words    <= '0;
                        stage    <= Measure;
                    end
                end

                Measure: begin
                    // Flush, then count words until the first error or the end of the window
                    if (judged) begin
                        if (words >= 9'(FlushWords) && word_error) begin
                            record(distance - 7'd1, 1'b0);
                            advance();
                        end else if (words == last_word) begin
                            if (code_at_end) begin
                                record(distance, 1'b1);
                                advance();
                            end else begin
                                code     <= upward ? code + 7'd1 : code - 7'd1;
                                distance <= distance + 7'd1;
                                words    <= '0;
                            end
                        end else begin
                            words <= words + 9'd1;
                        end
                    end
                end

                default: begin
                    stage <= Idle;
                end
            endcase
        end
    end

endmodule
