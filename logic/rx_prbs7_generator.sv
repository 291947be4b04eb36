// PRBS7 generator, 32 bits a step

module rx_prbs7_generator (
    input  logic [6:0]  state,
    output logic [31:0] bits
);

    // Step x^7 + x^6 + 1 once a bit, oldest bit in bit 31; the last seven
    // bits are the state of the next step
    always_comb begin
        logic [6:0] running;
        logic       fresh;
        running = state;
        bits    = '0;
        for (int i = 0; i < 32; i++) begin
            fresh        = running[6] ^ running[5];
            running      = {running[5:0], fresh};
            bits[31 - i] = fresh;
        end
    end

endmodule
