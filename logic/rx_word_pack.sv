// Last 2:1 of the receive path

module rx_word_pack (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    output logic [31:0] word,
    output logic        word_clk,
    output logic        word_strobe,
    output logic [31:0] word_next,
    output logic        word_load
);

    logic [15:0] data_q;
    logic [15:0] older;
    logic        half;

    // Capture the demux on the rising edge, away from its change
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_q <= '0;
        end else begin
            data_q <= data;
        end
    end

    // Pair two demux words, the older one in the upper half
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            half        <= 1'b0;
            older       <= '0;
            word        <= '0;
            word_strobe <= 1'b0;
        end else begin
            half        <= ~half;
            word_strobe <= half;
            if (word_load) begin
                word <= word_next;
            end else begin
                older <= data_q;
            end
        end
    end

    // The next word is complete in the clock that loads it
    assign word_next = {older, data_q};
    assign word_load = half;
    assign word_clk  = half;

endmodule
