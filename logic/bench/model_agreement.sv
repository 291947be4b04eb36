// Front-end model run for comparing simulators

`timescale 1ns / 1ps

module model_agreement;

    localparam int Words = 3000;

    logic        clk250 = 1'b0;
    logic        running = 1'b0;
    logic        dark_req = 1'b0;
    logic [41:0] trims = '0;
    logic [20:0] taps = '0;
    logic [1:0]  ctle = 2'd0;
    logic [15:0] data;

    frontend_model model (
        .clk250   (clk250),
        .running  (running),
        .dark_req (dark_req),
        .trims    (trims),
        .taps_in  (taps),
        .ctle     (ctle),
        .data     (data)
    );

    always #2 clk250 = ~clk250;

    initial begin
        string       file;
        logic [31:0] checksum;
        int          ones;
        int          word;

        // Codes at zero (the logic in reset), a dark spell and a power step, from named seeds.
        // The logic testbench's +agreement run takes the same steps.
        if (!$value$plusargs("params=%s", file)) file = "tests/cases/logic/frontend_nominal.params";
        model.load(file);
        model.draw_devices(11);
        model.start(12);
        running  = 1'b1;
        checksum = 32'd0;
        ones     = 0;
        for (word = 0; word < Words; word++) begin
            @(posedge clk250);
            if (word == 1000) model.always_dark = 1'b1;
            if (word == 1400) model.always_dark = 1'b0;
            if (word == 2000) begin
                model.load(file);
                model.oma_ua = 400.0;
            end
            checksum = {checksum[30:0], checksum[31]} ^ {16'd0, data};
            ones += $countones(data);
        end
        $display("agreement: words=%0d checksum=%08h ones=%0d mean_ua=%.9f chain0=%.9f slicer5=%.9f",
                 Words, checksum, ones, model.mean_ua, model.chain_mv[0], model.slicer_mv[5]);
        $finish;
    end

endmodule
