// Reset test of the receive logic

`timescale 1ns / 1ps

module reset_test;

    logic        clk250 = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] data = 16'h0000;
    logic [4:0]  address = 5'd0;
    logic [31:0] write_data = 32'd0;
    logic        write = 1'b0;
    logic [31:0] read_data;
    logic [31:0] word;
    logic        word_clk;
    logic        word_strobe;
    logic        dark_req;
    logic [6:0]  trim0, trim1, trim2, trim3, trim4, trim5;
    logic [6:0]  tap0, tap1, tap2;
    logic [1:0]  ctle;

    rx_logic dut (.*);

    always #2 clk250 = ~clk250;

    // Count output bits that are X or Z, reading every register
    function automatic int unknown_bits(input logic [255:0] bits, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++) begin
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    task automatic count_outputs(input string when, inout int total);
        int count;
        count = 0;
        for (int where = 0; where < 32; where++) begin
            address = where[4:0];
            @(posedge clk250);
            #0.5;
            count += unknown_bits({224'd0, read_data}, 32);
        end
        address = 5'd0;
        #0.5;
        count += unknown_bits({224'd0, word}, 32);
        count += unknown_bits({255'd0, word_clk}, 1);
        count += unknown_bits({255'd0, word_strobe}, 1);
        count += unknown_bits({255'd0, dark_req}, 1);
        count += unknown_bits({214'd0, trim5, trim4, trim3, trim2, trim1, trim0}, 42);
        count += unknown_bits({235'd0, tap2, tap1, tap0}, 21);
        count += unknown_bits({254'd0, ctle}, 2);
        $display("reset_test: %0d unknown output bits %s", count, when);
        total += count;
    endtask

    initial begin
        int total;
        total = 0;

        // Assert reset with the clock stopped, then let it run
        #3 rst_n = 1'b0;
        #1;
        count_outputs("with reset asserted before any clock edge", total);
        repeat (4) @(posedge clk250);
        count_outputs("after four clocks in reset", total);

        // Release away from the clock edge and run a few words
        @(negedge clk250);
        rst_n = 1'b1;
        repeat (16) @(posedge clk250);
        @(negedge clk250);
        count_outputs("sixteen clocks after release", total);

        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
