// Logic testbench around the sampled front end

module logic_bench;

    // Pass rules
    localparam real DarkResidualMv = 2.0;
    localparam real CentreErrorMv = 3.0;
    localparam real CentreErrorOfEye = 0.10;
    localparam real FlagBandMv = 3.0;
    localparam int  LooseRank = 6;
    localparam int  TrainLimit = 65536;
    localparam int  DarkBudget = 4000;
    localparam int  CtleBudget = 12000;
    localparam int  LightBudget = 20000;
    localparam int  PrbsWords = 2000;
    localparam int  RunLimit = 131072;

    // Coarse codes run from -CoarseEnd to CoarseEnd - 1, trims from -64 to +63
    localparam int  CoarseEnd = 64;

    // Named mismatch seeds
    localparam longint unsigned SeedA = 11;
    localparam longint unsigned SeedB = 23;
    localparam longint unsigned SeedC = 37;
    localparam longint unsigned SeedD = 59;
    localparam longint unsigned SeedCommonMode = 7;
    localparam longint unsigned SweepFirstSeed = 100;
    localparam int              SweepSeeds = 20;

    // Offset change between the common-mode ends, assumed
    localparam real CommonModeShiftSigmaMv = 2.5;

    // STATUS bits of the verdict and the scan, CTRL bits kept by the bench
    localparam int FailedBit = 14;
    localparam int ScanDoneBit = 6;
    localparam int ScanningBit = 15;
    localparam logic [31:0] CtrlTrain = 32'h01;
    localparam logic [31:0] CtrlScan = 32'h02;
    localparam logic [31:0] CtrlMarginView = 32'h10;
    localparam int ScanLimit = 1048576;

    // Margin scan cases: a known offset that makes one eye asymmetric, and
    // the yield sweep's first seed
    localparam real ShiftMv = 6.0;
    localparam int  ShiftedSlicer = 1;
    localparam longint unsigned YieldFirstSeed = 1000;

    // Trainer stages watched for the loop times
    localparam int StageCoarse = 2;
    localparam int StageLightMiddle = 9;

    localparam string NominalFile = "tests/cases/logic/frontend_nominal.params";
    localparam string CodeOneFile = "tests/cases/logic/frontend_code1.params";
    localparam string NoisyFile = "tests/cases/logic/frontend_noisy.params";
    localparam string KickFile = "tests/cases/logic/frontend_kick.params";
    localparam longint unsigned KickNoiseSeed = 41;
    localparam longint unsigned NoisyFirstSeed = 200;
    localparam int              NoisySeeds = 10;

    logic        clk250 = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data;
    logic [4:0]  address = '0;
    logic [31:0] write_data = '0;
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

    logic          model_running = 1'b0;
    logic [15:0]   model_data;
    logic [15:0]   inject = '0;

    frontend_model model (
        .clk250   (clk250),
        .running  (model_running),
        .dark_req (dark_req),
        .trims    ({trim5, trim4, trim3, trim2, trim1, trim0}),
        .taps_in  ({tap2, tap1, tap0}),
        .ctle     (ctle),
        .data     (model_data)
    );

    // Model calls run in one process, so that Verilator inlines each model function once
    localparam int CallLoad = 0;
    localparam int CallDraw = 1;
    localparam int CallStart = 2;
    localparam int CallEye = 3;

    int              call_kind;
    string           call_path;
    longint unsigned call_seed;
    int              call_code;
    int              call_level;
    int              call_rank;
    bit              call_busy = 1'b0;

    initial forever begin
        wait (call_busy);
        case (call_kind)
            CallLoad: model.load(call_path);
            CallDraw: model.draw_devices(call_seed);
            CallStart: model.start(call_seed);
            default: model.eye(call_code, call_level, call_rank);
        endcase
        call_busy = 1'b0;
    end

    task automatic model_call(input int kind);
        call_kind = kind;
        call_busy = 1'b1;
        wait (!call_busy);
    endtask

    task automatic model_load(input string path);
        call_path = path;
        model_call(CallLoad);
    endtask

    task automatic model_draw(input longint unsigned seed);
        call_seed = seed;
        model_call(CallDraw);
    endtask

    task automatic model_start(input longint unsigned seed);
        call_seed = seed;
        model_call(CallStart);
    endtask

    task automatic model_eye(input int code, input int level, input int rank);
        call_code  = code;
        call_level = level;
        call_rank  = rank;
        model_call(CallEye);
    endtask

    // Flip chosen bits of the demux word
    assign data = model_data ^ inject;

    // Word clocks from reset release, and the ends of the loops
    int  word_clocks = 0;
    int  dark_end = 0;
    int  ctle_end = 0;
    int  last_stage = 0;
    real mean_at_first_search_mv = 0.0;
    bit  dark_seen = 1'b0;
    logic [5:0][6:0] dark_trim;
    logic [2:0][6:0] dark_tap;

    int done_clocks = 0;

    always @(posedge word_clk) begin
        if (rst_n) word_clocks++;
    end

    // Training trace, one line every 16 word clocks while +trace is open
    int trace_fd = 0;
    always @(posedge word_clk) begin
        if (trace_fd != 0 && rst_n && word_clocks % 16 == 0)
            $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      word_clocks, int'(dut.trainer.stage), dark_req, ctle,
                      $signed(tap0), $signed(tap1), $signed(tap2), $signed(trim0), $signed(trim1),
                      $signed(trim2), $signed(trim3), $signed(trim4), $signed(trim5));
    end

    always @(posedge dut.trainer.done) begin
        if (rst_n) done_clocks = word_clocks;
    end

    always @(posedge clk250) begin
        int stage;
        stage = int'(dut.trainer.stage);
        if (rst_n && stage != last_stage) begin
            if (stage == StageCoarse) mean_at_first_search_mv = model.gain_ref * model.mean_ua;
            if (stage == StageLightMiddle) ctle_end = word_clocks;
        end
        last_stage = stage;
    end

    // Parked codes are released one clock after dark_req falls
    always @(negedge dark_req) begin
        if (rst_n) begin
            dark_end  = word_clocks;
            repeat (2) @(posedge clk250);
            dark_seen = 1'b1;
            dark_trim = {trim5, trim4, trim3, trim2, trim1, trim0};
            dark_tap  = {tap2, tap1, tap0};
        end
    end

    // Register bus, driven away from the sampling edge
    task automatic register_write(input logic [4:0] where, input logic [31:0] value);
        @(negedge clk250);
        address    = where;
        write_data = value;
        write      = 1'b1;
        @(negedge clk250);
        write      = 1'b0;
    endtask

    // Read data is registered, so it follows the address at the next clock
    task automatic register_read(input logic [4:0] where, output logic [31:0] value);
        @(negedge clk250);
        address = where;
        @(negedge clk250);
        value = read_data;
    endtask

    task automatic wait_words(input int count);
        repeat (count) @(posedge word_clk);
    endtask

    // Reset the logic with the model already set up
    task automatic reset_logic(input longint unsigned noise_seed);
        model_running = 1'b0;
        rst_n = 1'b0;
        inject = '0;
        repeat (4) @(negedge clk250);
        model_start(noise_seed);
        model_running = 1'b1;
        word_clocks = 0;
        dark_end = 0;
        ctle_end = 0;
        done_clocks = 0;
        dark_seen = 1'b0;
        mean_at_first_search_mv = 0.0;
        repeat (2) @(negedge clk250);
        rst_n = 1'b1;
    endtask

    // Run until training is done or the run limit, and count to the done edge
    task automatic train(output int clocks, output logic [31:0] status);
        status = '0;
        while (word_clocks < RunLimit) begin
            wait_words(64);
            register_read(5'd2, status);
            if (status[0]) break;
        end
        clocks = status[0] ? done_clocks : word_clocks;
    endtask

    function automatic logic signed [6:0] trim_of(int n);
        logic [5:0][6:0] all;
        all = {trim5, trim4, trim3, trim2, trim1, trim0};
        return all[n];
    endfunction

    function automatic logic signed [6:0] tap_of(int level);
        logic [2:0][6:0] all;
        all = {tap2, tap1, tap0};
        return all[level];
    endfunction

    // CTLE code with the widest top-slicer eye, as the bench reckons it
    task automatic preferred_code(output int code);
        real best;
        best = -1.0e9;
        code = 0;
        for (int c = 0; c < 4; c++) begin
            model_eye(c, 2, 1);
            if (model.eye_high - model.eye_low - 2.0 * model.eye_crosstalk > best) begin
                best = model.eye_high - model.eye_low - 2.0 * model.eye_crosstalk;
                code = c;
            end
        end
    endtask

    int failures = 0;
    int cases = 0;

    function automatic void verdict(string name, bit pass, string figures);
        cases++;
        if (!pass) failures++;
        $display("case %s: %s %s", name, pass ? "PASS" : "FAIL", figures);
        $fflush();
    endfunction

    // Whether an eye, moved inward by the inset, reaches past the two ends of a sweep
    function automatic bit beyond(int n, real low, real high, real inset,
                                  logic signed [6:0] trim_low, logic signed [6:0] trim_high,
                                  logic signed [6:0] tap_low, logic signed [6:0] tap_high);
        real bottom, top;
        bottom = model.threshold_mv(n, trim_low, tap_low);
        top    = model.threshold_mv(n, trim_high, tap_high);
        return low + inset < bottom || high - inset > top;
    endfunction

    // Judge a finished training at the model's present power
    task automatic judge_training(input logic [31:0] status, input int clocks, output bit pass, output string figures);
        real worst_dark, worst_centre, worst_allowed_ratio;
        real low[6], high[6], crosstalk[6], low_loose[6], high_loose[6];
        int  preferred;
        logic [5:0] expected_any, expected_none;
        logic [2:0] coarse_any, coarse_none;
        pass = 1'b1;
        figures = "";

        // Time and flags
        if (!status[0] || status[2]) pass = 1'b0;
        if (clocks > TrainLimit) pass = 1'b0;
        if (dark_end > DarkBudget || ctle_end - dark_end > CtleBudget || clocks - ctle_end > LightBudget) pass = 1'b0;
        if (status[5] || status[FailedBit] || status[13:8] != 0 || status[26:24] != 0) pass = 1'b0;

        // Dark residual of every slicer
        worst_dark = 0.0;
        for (int n = 0; n < 6; n++) begin
            real residual;
            residual = model.threshold_mv(n, dark_trim[n], dark_tap[n % 3]);
            if ((residual < 0 ? -residual : residual) > worst_dark) worst_dark = residual < 0 ? -residual : residual;
        end
        if (!dark_seen || worst_dark > DarkResidualMv) pass = 1'b0;

        // CTLE code against the bench's own choice
        preferred_code(preferred);
        if (int'(ctle) != preferred) pass = 1'b0;

        // Trained thresholds against the eye centres
        worst_centre = 0.0;
        worst_allowed_ratio = 0.0;
        coarse_any = '0;
        coarse_none = '1;
        expected_any = '0;
        expected_none = '0;
        for (int n = 0; n < 6; n++) begin
            real error, allowed, size;
            int  level;
            level = n % 3;
            model_eye(int'(ctle), level, LooseRank);
            low[n]        = model.eye_low;
            high[n]       = model.eye_high;
            crosstalk[n]  = model.eye_crosstalk;
            low_loose[n]  = model.eye_low_loose;
            high_loose[n] = model.eye_high_loose;
            error   = model.threshold_mv(n, trim_of(n), tap_of(level)) - (low[n] + high[n]) / 2.0;
            size    = error < 0 ? -error : error;
            allowed = CentreErrorOfEye * (high[n] - low[n] - 2.0 * crosstalk[n]);
            if (allowed < CentreErrorMv) allowed = CentreErrorMv;
            if (size > allowed) pass = 1'b0;
            if (size > worst_centre) worst_centre = size;
            if (size / allowed > worst_allowed_ratio) worst_allowed_ratio = size / allowed;
            figures = {figures, $sformatf(" e%0d=%.2f", n, error)};

            // A trim sweep that cannot hold the eye hands the level to its coarse code
            if (beyond(n, low[n], high[n], crosstalk[n] + FlagBandMv, -7'sd64, 7'sd63, dark_tap[level], dark_tap[level])) begin
                coarse_any[level] = 1'b1;
            end
            if (beyond(n, low_loose[n], high_loose[n], -crosstalk[n] - FlagBandMv, -7'sd64, 7'sd63, dark_tap[level], dark_tap[level])) begin
                coarse_none[level] = 1'b0;
            end
        end

        // Coarse centring and sweep-end flags where the eye needs them, none where it fits
        for (int n = 0; n < 6; n++) begin
            int level;
            logic signed [6:0] trim_low, trim_high;
            logic signed [6:0] tap_low, tap_high;
            level = n % 3;
            if (coarse_any[level] && !status[28 + level]) pass = 1'b0;
            if (coarse_none[level] && status[28 + level]) pass = 1'b0;
            if (status[28 + level]) begin
                trim_low = dark_trim[n];
                trim_high = dark_trim[n];
                tap_low = 7'(-CoarseEnd);
                tap_high = 7'(CoarseEnd - 1);
            end else begin
                trim_low = -7'sd64;
                trim_high = 7'sd63;
                tap_low = dark_tap[level];
                tap_high = dark_tap[level];
            end
            expected_any[n] = beyond(n, low[n], high[n], crosstalk[n] + FlagBandMv, trim_low, trim_high, tap_low, tap_high);
            expected_none[n] = !beyond(n, low_loose[n], high_loose[n], -crosstalk[n] - FlagBandMv, trim_low, trim_high, tap_low, tap_high);
            if (expected_any[n] && !status[16 + n]) pass = 1'b0;
            if (expected_none[n] && status[16 + n]) pass = 1'b0;
        end

        figures = $sformatf("word_clocks=%0d dark=%0d ctle_search=%0d light=%0d ctle=%0d bench_ctle=%0d dark_residual_mv=%.2f centre_error_mv=%.2f of_allowed=%.2f sweep_end=%06b expected=%06b/%06b coarse=%03b expected=%03b/%03b status=%08h,%s",
                            clocks, dark_end, ctle_end - dark_end, clocks - ctle_end, ctle, preferred,
                            worst_dark, worst_centre, worst_allowed_ratio, status[21:16], expected_any,
                            ~expected_none, status[30:28], coarse_any, ~coarse_none, status, figures);
    endtask

    // Where a slicer's threshold sits against its deterministic inner eye,
    // both aggressors at their worst
    task automatic inner_eye_edges(input int n, output real low, output real high);
        model_eye(int'(ctle), n % 3, 1);
        low  = model.eye_low + model.eye_crosstalk;
        high = model.eye_high - model.eye_crosstalk;
    endtask

    task automatic thresholds_inside(output bit in_eye, output string figures);
        in_eye = 1'b1;
        figures = "";
        for (int n = 0; n < 6; n++) begin
            real low, high, threshold;
            inner_eye_edges(n, low, high);
            threshold = model.threshold_mv(n, trim_of(n), tap_of(n % 3));
            if (!(threshold > low && threshold < high)) in_eye = 1'b0;
            figures = {figures, $sformatf(" t%0d=%.1f/%.1f..%.1f", n, threshold, low, high)};
        end
    endtask

    // A draw yields when it trains with no failing flag and leaves every threshold inside its eye
    task automatic draw_yields(input logic [31:0] status, output bit yields, output string figures);
        bit in_eye;
        thresholds_inside(in_eye, figures);
        yields = status[0] && !status[2] && !status[5] && !status[FailedBit] && in_eye;
    endtask

    // Run the margin scan on the present codes and read MARGIN0 to MARGIN5
    task automatic scan(output logic [5:0][15:0] margins, output int clocks, output logic [31:0] status);
        logic [31:0] control, value;
        int start;
        register_read(5'd0, control);
        register_write(5'd0, control | CtrlScan);
        start = word_clocks;
        status = '0;
        while (word_clocks - start < ScanLimit) begin
            wait_words(16);
            register_read(5'd2, status);
            if (status[ScanDoneBit] && !status[ScanningBit]) break;
        end
        clocks = word_clocks - start;
        register_write(5'd0, control | CtrlMarginView);
        for (int n = 0; n < 6; n++) begin
            register_read(5'd9 + 5'(n), value);
            margins[n] = value[15:0];
        end
        register_write(5'd0, control);
    endtask

    // Codes from the trained one that keep a threshold strictly inside the edges, and whether a range end stops them
    function automatic void expected_margin(int n, logic signed [6:0] trained, logic signed [6:0] tap, real low, real high,
                                            output int below, output int above, output bit end_below, output bit end_above);
        below = 0;
        while (int'(trained) - below - 1 >= -64 &&
               model.threshold_mv(n, 7'(int'(trained) - below - 1), tap) > low) below++;
        end_below = int'(trained) - below == -64;
        above = 0;
        while (int'(trained) + above + 1 <= 63 &&
               model.threshold_mv(n, 7'(int'(trained) + above + 1), tap) < high) above++;
        end_above = int'(trained) + above == 63;
    endfunction

    function automatic string margin_text(logic [5:0][15:0] margins);
        string text;
        text = "";
        for (int n = 0; n < 6; n++) begin
            text = {text, $sformatf(" m%0d=%0d%s/%0d%s", n, margins[n][6:0], margins[n][7] ? "e" : "",
                                    margins[n][14:8], margins[n][15] ? "e" : "")};
        end
        return text;
    endfunction

    // An offset beyond both the coarse and the slicer range at one level must fail training.
    // The sign sets which end the searches run into.
    task automatic beyond_both_ranges_case(string name, int level, real sign);
        int clocks;
        logic [31:0] status;
        real offset;
        bit pass;
        model_load(NominalFile);
        model_draw(0);
        offset = sign * ($itor(CoarseEnd) * model.coarse_lsb_mv[level] + 64.0 * model.slicer_lsb_mv + 20.0);
        model.chain_mv[level] = offset;
        reset_logic(7);
        train(clocks, status);
        pass = status[0] && status[FailedBit] && !status[2] && status[24 + level] &&
               (status[8 + level] || status[11 + level]) && !dark_req && clocks <= dark_end + 64;
        verdict(name, pass,
                $sformatf("model chain%0d_offset_mv=%.1f done=%0d failed=%0d timed_out=%0d tap_range=%03b slicer_range=%06b word_clocks=%0d dark=%0d tap%0d=%0d trim%0d=%0d trim%0d=%0d status=%08h",
                          level, offset, status[0], status[FailedBit], status[2], status[26:24], status[13:8], clocks,
                          dark_end, level, tap_of(level), level, trim_of(level), level + 3, trim_of(level + 3), status));
    endtask

    // Chain offsets that need coarse codes beyond +-32 at levels 0 and 2, with opposite signs,
    // train as train_100ua does, and the dark loop cancels each to within a coarse code
    task automatic wide_coarse_case(string name, real oma, real steps_bottom, real steps_top);
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked, pass;
        string figures, codes;
        real steps[3];
        model_load(NominalFile);
        model.oma_ua = oma;
        model_draw(0);
        model.chain_mv[0] = steps_bottom * model.coarse_lsb_mv[0];
        model.chain_mv[2] = -steps_top * model.coarse_lsb_mv[2];
        reset_logic(13);
        train(clocks, status);
        judge_training(status, clocks, pass, figures);

        // The dark coarse codes against each level's offset; at 400 uA a coarse sweep moves them after
        codes = "";
        for (int level = 0; level < 3; level++) begin
            real wanted;
            wanted = -(model.offset_mv[level] + model.chain_mv[level]) / model.coarse_lsb_mv[level];
            if ($itor($signed(dark_tap[level])) - wanted > 1.0 || wanted - $itor($signed(dark_tap[level])) > 1.0) pass = 1'b0;
            codes = {codes, $sformatf(" tap%0d=%0d/%.1f", level, $signed(dark_tap[level]), wanted)};
        end
        if ($signed(dark_tap[0]) > -7'sd33 || $signed(dark_tap[2]) < 7'sd33) pass = 1'b0;
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0 || bits < 32 * (PrbsWords - 2)) pass = 1'b0;
        verdict(name, pass, $sformatf("model oma_ua=%.0f chain_mv=%.1f,%.1f,%.1f dark_taps/wanted%s %s prbs_locked=%0d errors=%0d bits=%0d",
                                      model.oma_ua, model.chain_mv[0], model.chain_mv[1], model.chain_mv[2], codes,
                                      figures, locked, errors, bits));
    endtask

    // A coarse search a few steps past its range, with the slicer DAC covering the rest,
    // then a light run at 400 uA cut by a range end: the flags inform, training passes
    task automatic cut_light_case();
        int clocks;
        logic [31:0] status, errors, bits;
        real offset;
        bit pass, locked, in_eye;
        string figures;
        model_load(NominalFile);
        model.oma_ua = 400.0;
        model_draw(0);
        offset = $itor(CoarseEnd + 3) * model.coarse_lsb_mv[0];
        model.chain_mv[0] = offset;
        reset_logic(9);
        train(clocks, status);
        thresholds_inside(in_eye, figures);
        prbs_run(PrbsWords, errors, bits, locked);
        pass = status[0] && !status[2] && !status[5] && !status[FailedBit] && status[24] &&
               status[13:8] == 6'd0 && status[21:16] != 6'd0 && in_eye && clocks <= TrainLimit &&
               locked && errors == 0 && bits >= 32 * (PrbsWords - 2);
        verdict("cut_light_400ua", pass,
                $sformatf("model chain0_offset_mv=%.1f word_clocks=%0d failed=%0d tap_range=%03b slicer_range=%06b sweep_end=%06b coarse=%03b in_eye=%0d errors=%0d bits=%0d status=%08h%s",
                          offset, clocks, status[FailedBit], status[26:24], status[13:8], status[21:16],
                          status[30:28], in_eye, errors, bits, status, figures));
    endtask

    // Scan with no noise or crosstalk against the deterministic eye, one slicer moved off its centre
    task automatic scan_known_eye_case();
        int clocks, scan_clocks;
        logic [31:0] status, scan_status, errors, bits;
        logic [5:0][15:0] margins, centred;
        logic signed [6:0] trained[6];
        bit pass, locked;
        string figures;
        int skew, expected_skew;
        model_load(NominalFile);
        model_draw(SeedA);
        for (int n = 0; n < 6; n++) model.noise_mv[n] = 0.0;
        for (int k = 0; k < 48; k++) model.aggressor[k] = 0.0;
        reset_logic(SeedA + 1);
        train(clocks, status);
        pass = status[0] && !status[2] && !status[FailedBit];
        for (int n = 0; n < 6; n++) trained[n] = trim_of(n);

        // Raise one threshold by a known offset, so that its eye is asymmetric about the trained code
        model.slicer_mv[ShiftedSlicer] += ShiftMv;
        register_write(5'd15, 32'd0);
        scan(margins, scan_clocks, scan_status);
        if (!scan_status[ScanDoneBit] || scan_status[ScanningBit]) pass = 1'b0;

        // Each margin within a code of the eye's own edges
        figures = "";
        for (int n = 0; n < 6; n++) begin
            real low, high;
            int below, above;
            bit end_below, end_above;
            model_eye(int'(ctle), n % 3, 1);
            low = model.eye_low;
            high = model.eye_high;
            expected_margin(n, trained[n], tap_of(n % 3), low, high, below, above, end_below, end_above);
            if (int'(margins[n][6:0]) - below > 1 || below - int'(margins[n][6:0]) > 1) pass = 1'b0;
            if (int'(margins[n][14:8]) - above > 1 || above - int'(margins[n][14:8]) > 1) pass = 1'b0;
            if (margins[n][7] != end_below || margins[n][15] != end_above) pass = 1'b0;
            if (trim_of(n) != trained[n]) pass = 1'b0;
            figures = {figures, $sformatf(" expected%0d=%0d/%0d", n, below, above)};
        end

        // The moved slicer has lost codes above and gained them below
        skew = int'(margins[ShiftedSlicer][6:0]) - int'(margins[ShiftedSlicer][14:8]);
        expected_skew = $rtoi(2.0 * ShiftMv / model.slicer_lsb_mv + 0.5);
        model.slicer_mv[ShiftedSlicer] -= ShiftMv;
        register_write(5'd15, 32'd0);
        scan(centred, scan_clocks, scan_status);
        skew -= int'(centred[ShiftedSlicer][6:0]) - int'(centred[ShiftedSlicer][14:8]);
        if (skew - expected_skew > 2 || expected_skew - skew > 2) pass = 1'b0;

        // The scan's own errors are not counted, and the data is clean afterwards
        register_read(5'd15, errors);
        if (errors != 0) pass = 1'b0;
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0) pass = 1'b0;
        verdict("scan_known_eye", pass,
                $sformatf("model noise=0 crosstalk=0 shift_mv=%.1f slicer=%0d skew=%0d expected_skew=%0d scan_word_clocks=%0d shifted%s%s centred%s errors=%0d",
                          ShiftMv, ShiftedSlicer, skew, expected_skew, scan_clocks, margin_text(margins), figures,
                          margin_text(centred), errors));
    endtask

    // At 400 uA the bottom eye is wider than the slicer DAC's span, so its scan reaches both range ends
    task automatic scan_range_end_case();
        int clocks, scan_clocks, flagged;
        logic [31:0] status, scan_status, errors, bits;
        logic [5:0][15:0] margins;
        logic signed [6:0] trained[6];
        bit pass, locked;
        string figures;
        model_load(NominalFile);
        model.oma_ua = 400.0;
        model_draw(SeedA);
        reset_logic(SeedA + 1);
        train(clocks, status);
        pass = status[0] && !status[2] && !status[FailedBit];
        for (int n = 0; n < 6; n++) trained[n] = trim_of(n);
        scan(margins, scan_clocks, scan_status);
        if (!scan_status[ScanDoneBit] || scan_status[ScanningBit]) pass = 1'b0;

        // Where the eye's edges lie well past a range end the scan must stop there and flag it
        figures = "";
        flagged = 0;
        for (int n = 0; n < 6; n++) begin
            real low, high, guard;
            int below, above;
            bit end_below, end_above;
            model_eye(int'(ctle), n % 3, 1);
            guard = model.eye_crosstalk + 6.0 * model.noise_mv[n];
            low = model.eye_low + guard;
            high = model.eye_high - guard;
            expected_margin(n, trained[n], tap_of(n % 3), low, high, below, above, end_below, end_above);
            if (end_below) begin
                flagged++;
                if (!margins[n][7] || int'(margins[n][6:0]) != int'(trained[n]) + 64) pass = 1'b0;
            end
            if (end_above) begin
                flagged++;
                if (!margins[n][15] || int'(margins[n][14:8]) != 63 - int'(trained[n])) pass = 1'b0;
            end
            if (trim_of(n) != trained[n]) pass = 1'b0;
            figures = {figures, $sformatf(" ends%0d=%0d%0d", n, end_below, end_above)};
        end
        if (flagged == 0) pass = 1'b0;
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0) pass = 1'b0;
        verdict("scan_range_end", pass,
                $sformatf("model oma_ua=400 flagged=%0d scan_word_clocks=%0d%s expected%s errors=%0d status=%08h",
                          flagged, scan_clocks, margin_text(margins), figures, errors, scan_status));
    endtask

    // No scan while training runs, and no training while the scan runs
    task automatic scan_interlock_case();
        int clocks, start;
        logic [31:0] status, control;
        bit pass, trained_during_scan;
        model_load(NominalFile);
        model_draw(SeedB);
        reset_logic(SeedB + 1);
        wait_words(100);
        register_read(5'd0, control);
        register_write(5'd0, control | CtrlScan);
        wait_words(8);
        register_read(5'd2, status);
        pass = status[1] && !status[ScanningBit];
        train(clocks, status);
        if (status[ScanDoneBit] || status[ScanningBit]) pass = 1'b0;
        register_write(5'd0, control | CtrlScan);
        wait_words(8);
        register_write(5'd0, control | CtrlTrain);
        start = word_clocks;
        trained_during_scan = 1'b0;
        while (word_clocks - start < ScanLimit) begin
            wait_words(16);
            register_read(5'd2, status);
            if (status[1]) trained_during_scan = 1'b1;
            if (status[ScanDoneBit]) break;
        end
        if (trained_during_scan || !status[ScanDoneBit] || !status[0]) pass = 1'b0;
        verdict("scan_interlocks", pass,
                $sformatf("trained_during_scan=%0d status=%08h", trained_during_scan, status));
    endtask

    // The yield's verdict on three draws of known outcome
    task automatic yield_verdict_case();
        int clocks;
        logic [31:0] status;
        bit good, failed, outside, pass;
        string figures;
        model_load(NominalFile);
        model_draw(SeedA);
        reset_logic(SeedA + 1);
        train(clocks, status);
        draw_yields(status, good, figures);

        // A good training with one trim then written far outside its eye
        register_write(5'd0, 32'h0000_000c);
        register_write(5'd9 + 5'(ShiftedSlicer), 32'h0000_003f);
        @(negedge clk250);
        @(negedge clk250);
        draw_yields(status, outside, figures);
        register_write(5'd0, 32'h0000_0004);

        model_load(NominalFile);
        model_draw(0);
        model.chain_mv[0] = $itor(CoarseEnd) * model.coarse_lsb_mv[0] + 64.0 * model.slicer_lsb_mv + 20.0;
        reset_logic(7);
        train(clocks, status);
        draw_yields(status, failed, figures);
        pass = good && !outside && !failed;
        verdict("yield_verdicts", pass, $sformatf("trained=%0d outside_eye=%0d failed=%0d (expected 1, 0, 0)",
                                                  good, outside, failed));
    endtask

    // Count PRBS errors over a number of words after clearing
    task automatic prbs_run(input int count, output logic [31:0] errors, output logic [31:0] bits, output bit locked);
        logic [31:0] status;
        register_write(5'd15, 32'd0);
        wait_words(count);
        register_read(5'd2, status);
        register_read(5'd15, errors);
        register_read(5'd16, bits);
        locked = status[7];
    endtask

    // One training case with the full set of checks
    task automatic training_case(string name, string file, real oma, longint unsigned seed, real decay = 0.0);
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked, pass;
        string figures;
        model_load(file);
        if (oma > 0.0) model.oma_ua = oma;
        if (decay > 0.0) model.mean_decay = decay;
        model_draw(seed);
        reset_logic(seed + 1);
        train(clocks, status);
        judge_training(status, clocks, pass, figures);
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0 || bits < 32 * (PrbsWords - 2)) pass = 1'b0;
        verdict(name, pass, $sformatf("model oma_ua=%.0f seed=%0d %s prbs_locked=%0d errors=%0d bits=%0d",
                                      model.oma_ua, seed, figures, locked, errors, bits));
    endtask

    task automatic no_light_case();
        int clocks;
        logic [31:0] status;
        model_load(NominalFile);
        model_draw(SeedA);
        model.always_dark = 1'b1;
        reset_logic(SeedA + 1);
        train(clocks, status);
        model.always_dark = 1'b0;
        verdict("no_light", status[0] && status[2] && status[4:3] == 2'd2 && status[5] && clocks <= TrainLimit,
                $sformatf("model word_clocks=%0d done=%0d timed_out=%0d loop=%0d no_signal=%0d status=%08h",
                          clocks, status[0], status[2], status[4:3], status[5], status));
    endtask

    task automatic beyond_range_case();
        int clocks;
        logic [31:0] status;
        model_load(NominalFile);
        model_draw(0);
        model.slicer_mv[4] = 100.0;
        reset_logic(3);
        train(clocks, status);
        verdict("beyond_trim_range", status[0] && status[13:8] == 6'b010000 && status[26:24] == 3'b000,
                $sformatf("model slicer4_offset_mv=100 trim4=%0d slicer_range=%06b tap_range=%03b word_clocks=%0d status=%08h",
                          $signed(trim4), status[13:8], status[26:24], clocks, status));
    endtask

    task automatic outer_offsets_case();
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked, pass;
        string figures;
        real residual[6];
        model_load(NominalFile);
        model_draw(0);
        model.slicer_mv[0] = 12.0;
        model.slicer_mv[2] = -4.0;
        model.slicer_mv[3] = 12.0;
        model.slicer_mv[5] = -4.0;
        reset_logic(5);
        train(clocks, status);
        judge_training(status, clocks, pass, figures);
        foreach (residual[n]) residual[n] = model.threshold_mv(n, dark_trim[n], dark_tap[n % 3]);
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0) pass = 1'b0;
        verdict("outer_offsets_unequal", pass,
                $sformatf("model bottom=+12mV top=-4mV dark_residual_mv=%.2f,%.2f,%.2f,%.2f,%.2f,%.2f %s errors=%0d bits=%0d",
                          residual[0], residual[1], residual[2], residual[3], residual[4], residual[5],
                          figures, errors, bits));
    endtask

    // Slicer offsets from the parameter file against the same training without them
    task automatic slicer_offset_case();
        int clocks;
        logic [31:0] status, errors, bits;
        logic signed [6:0] plain_trim[6];
        logic signed [6:0] plain_tap[3];
        bit locked, pass, moved_right;
        string figures, moves;
        model_load(NominalFile);
        model_draw(0);
        reset_logic(KickNoiseSeed);
        train(clocks, status);
        for (int n = 0; n < 6; n++) plain_trim[n] = trim_of(n);
        for (int level = 0; level < 3; level++) plain_tap[level] = tap_of(level);

        model_load(KickFile);
        model_draw(0);
        reset_logic(KickNoiseSeed);
        train(clocks, status);
        judge_training(status, clocks, pass, figures);

        // A positive offset raises the threshold, so the trim falls by the offset in LSBs
        moved_right = 1'b1;
        moves = "";
        for (int n = 0; n < 6; n++) begin
            int expected, moved;
            real steps;
            steps    = model.slicer_offset_mv[n] / model.slicer_lsb_mv;
            expected = -$rtoi(steps + (steps < 0.0 ? -0.5 : 0.5));
            moved    = int'(trim_of(n)) - int'(plain_trim[n]);
            if (moved - expected > 1 || expected - moved > 1) moved_right = 1'b0;
            moves = {moves, $sformatf(" trim%0d=%0d/%0d", n, moved, expected)};
        end
        for (int level = 0; level < 3; level++) begin
            if (tap_of(level) != plain_tap[level]) moved_right = 1'b0;
        end
        prbs_run(PrbsWords, errors, bits, locked);
        if (!moved_right || !locked || errors != 0) pass = 1'b0;
        verdict("slicer_offset_params", pass,
                $sformatf("model offsets_mv=%.1f,%.1f,%.1f,%.1f,%.1f,%.1f moved/expected%s taps=%0d,%0d,%0d %s errors=%0d bits=%0d",
                          model.slicer_offset_mv[0], model.slicer_offset_mv[1], model.slicer_offset_mv[2],
                          model.slicer_offset_mv[3], model.slicer_offset_mv[4], model.slicer_offset_mv[5],
                          moves, $signed(tap0), $signed(tap1), $signed(tap2), figures, errors, bits));
    endtask

    // Dark loop at 400 uA with the filter at the slow end of its corner (0.3 MHz)
    task automatic decay_case();
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked, pass;
        real worst;
        model_load(NominalFile);
        model.oma_ua = 400.0;
        model.mean_decay = $exp(-0.5e-9 * 2.0 * 3.14159265358979 * 0.3e6);
        model_draw(SeedA);
        reset_logic(SeedA + 1);
        train(clocks, status);
        worst = 0.0;
        for (int n = 0; n < 6; n++) begin
            real residual;
            residual = model.threshold_mv(n, dark_trim[n], dark_tap[n % 3]);
            if ((residual < 0 ? -residual : residual) > worst) worst = residual < 0 ? -residual : residual;
        end
        pass = dark_seen && worst <= DarkResidualMv && mean_at_first_search_mv < model.slicer_lsb_mv / 2.0 &&
               status[13:8] == 0 && status[26:24] == 0 && dark_end <= DarkBudget;
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0) pass = 1'b0;
        verdict("start_400ua_decaying", pass,
                $sformatf("model mean_decay=%.7f mean_at_first_search_mv=%.3f half_lsb_mv=%.2f dark=%0d dark_residual_mv=%.2f range=%06b errors=%0d bits=%0d",
                          model.mean_decay, mean_at_first_search_mv, model.slicer_lsb_mv / 2.0, dark_end, worst,
                          status[13:8], errors, bits));
    endtask

    task automatic power_step_case();
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked, pass;
        string figures;
        real worst, allowed_worst;
        model_load(NominalFile);
        model.oma_ua = 400.0;
        model_draw(SeedA);
        reset_logic(SeedA + 1);
        train(clocks, status);
        pass = status[0] && !status[2];

        // Step to 100 uA and move each slicer offset to the other common-mode end
        model_load(NominalFile);
        model.seed_stream(2, SeedCommonMode);
        for (int n = 0; n < 6; n++) model.slicer_mv[n] += CommonModeShiftSigmaMv * model.gaussian(2);
        wait_words(1024);
        worst = 0.0;
        allowed_worst = 0.0;
        for (int n = 0; n < 6; n++) begin
            real low, high, crosstalk, error, allowed, low_loose, high_loose;
            model_eye(int'(ctle), n % 3, 1);
            low = model.eye_low;
            high = model.eye_high;
            crosstalk = model.eye_crosstalk;
            error = model.threshold_mv(n, trim_of(n), tap_of(n % 3)) - (low + high) / 2.0;
            allowed = CentreErrorOfEye * (high - low - 2.0 * crosstalk);
            if (allowed < CentreErrorMv) allowed = CentreErrorMv;
            if ((error < 0 ? -error : error) > allowed) pass = 1'b0;
            if ((error < 0 ? -error : error) > worst) worst = error < 0 ? -error : error;
            figures = {figures, $sformatf(" e%0d=%.2f", n, error)};
        end
        prbs_run(PrbsWords, errors, bits, locked);
        if (!locked || errors != 0 || bits < 32 * (PrbsWords - 2)) pass = 1'b0;
        verdict("trained_400ua_received_100ua", pass,
                $sformatf("model word_clocks=%0d ctle=%0d centre_error_mv=%.2f%s prbs_locked=%0d errors=%0d bits=%0d",
                          clocks, ctle, worst, figures, locked, errors, bits));
    endtask

    task automatic checker_case();
        int clocks;
        logic [31:0] status, errors, bits;
        bit locked;
        model_load(NominalFile);
        model_draw(SeedB);
        reset_logic(SeedB + 1);
        train(clocks, status);
        register_write(5'd15, 32'd0);
        wait_words(100);

        // Eight flipped bits: five single ones, then three in one demux word
        for (int k = 0; k < 5; k++) begin
            @(negedge clk250);
            inject = 16'h0001 << (k * 3);
            @(negedge clk250);
            inject = '0;
            wait_words(20);
        end
        @(negedge clk250);
        inject = 16'h8101;
        @(negedge clk250);
        inject = '0;
        wait_words(100);
        register_read(5'd2, status);
        register_read(5'd15, errors);
        register_read(5'd16, bits);
        verdict("checker_injected_errors", status[7] && errors == 8 && bits >= 32 * 300 && bits % 32 == 0,
                $sformatf("model injected=8 counted=%0d bits=%0d prbs_locked=%0d", errors, bits, status[7]));

        // Preload both counters near full scale, then overflow them
        @(negedge clk250);
        dut.prbs_checker.errors = 32'hffff_fffe;
        dut.prbs_checker.bits   = 32'hffff_ff00;
        for (int k = 0; k < 3; k++) begin
            @(negedge clk250);
            inject = 16'h0010;
            @(negedge clk250);
            inject = '0;
            wait_words(4);
        end
        wait_words(20);
        register_read(5'd15, errors);
        register_read(5'd16, bits);
        verdict("checker_saturates", errors == 32'hffff_ffff && bits == 32'hffff_ffff,
                $sformatf("errors=%08h bits=%08h after preloading fffffffe and ffffff00 and three more errors",
                          errors, bits));
    endtask

    task automatic manual_case();
        logic [31:0] value;
        bit pass;
        pass = 1'b1;
        // Writes outside manual mode must not land
        register_write(5'd12, 32'h0000_0011);
        register_read(5'd12, value);
        if (value == 32'h11) pass = 1'b0;
        register_write(5'd0, 32'h0000_000c);
        register_write(5'd12, 32'hffff_ffef);
        register_write(5'd7, 32'h0000_0009);
        register_write(5'd8, 32'hffff_ffce);
        register_write(5'd1, 32'h0000_0003);
        @(negedge clk250);
        @(negedge clk250);
        register_read(5'd12, value);
        if ($signed(value) != -17 || $signed(trim3) != -17) pass = 1'b0;
        register_read(5'd7, value);
        if (value != 9 || tap1 != 7'd9) pass = 1'b0;
        register_read(5'd8, value);
        if ($signed(value) != -50 || $signed(tap2) != -50) pass = 1'b0;
        if (ctle != 2'd3) pass = 1'b0;
        verdict("manual_mode", pass, $sformatf("trim3=%0d tap1=%0d tap2=%0d ctle=%0d", $signed(trim3), $signed(tap1),
                                               $signed(tap2), ctle));
        register_write(5'd0, 32'h0000_0004);
    endtask

    // The steps of model_agreement.sv, with the logic held in reset so that every code is zero
    task automatic agreement_run();
        localparam int Words = 3000;
        string       file;
        logic [31:0] checksum;
        int          ones;
        if (!$value$plusargs("params=%s", file)) file = NominalFile;
        model_load(file);
        model_draw(11);
        model_start(12);
        model_running = 1'b1;
        checksum = 32'd0;
        ones     = 0;
        for (int word = 0; word < Words; word++) begin
            @(posedge clk250);
            if (word == 1000) model.always_dark = 1'b1;
            if (word == 1400) model.always_dark = 1'b0;
            if (word == 2000) begin
                model_load(file);
                model.oma_ua = 400.0;
            end
            checksum = {checksum[30:0], checksum[31]} ^ {16'd0, model_data};
            ones += $countones(model_data);
        end
        $display("agreement: words=%0d checksum=%08h ones=%0d mean_ua=%.9f chain0=%.9f slicer5=%.9f",
                 Words, checksum, ones, model.mean_ua, model.chain_mv[0], model.slicer_mv[5]);
    endtask

    // Train once around a given parameter file and write the codes
    task automatic single_training(string file);
        string out_file, trace_file;
        real oma;
        longint unsigned seed, noise_seed;
        int clocks, fd, scan_clocks, scan_window;
        logic [31:0] status, scan_status, window;
        logic [5:0][15:0] margins;
        bit scanned;
        if (!$value$plusargs("out=%s", out_file)) begin
            $display("logic_bench: error: +out=FILE is required with +params");
            $fatal(1, "missing +out");
        end
        seed = 0;
        noise_seed = 1;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        model_load(file);
        if ($value$plusargs("oma=%f", oma)) begin
            if (oma <= 0.0) $fatal(1, "+oma must be positive");
            model.oma_ua = oma;
        end
        model_draw(seed);
        reset_logic(noise_seed);
        $display("logic_bench: training around %s at %.1f uA, seed %0d", file, model.oma_ua, seed);
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) $fatal(1, "cannot write the trace file");
            $fdisplay(trace_fd, "word_clocks stage dark_req ctle tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5");
        end
        train(clocks, status);
        if (trace_fd != 0) begin
            $fclose(trace_fd);
            trace_fd = 0;
        end

        // Scan the trained codes unless training failed
        scanned = 1'b0;
        if ($test$plusargs("scan") && status[0] && !status[FailedBit] && !status[2]) begin
            if ($value$plusargs("scan_window=%d", scan_window)) begin
                if (scan_window < 4 || scan_window > 255) $fatal(1, "+scan_window must lie from 4 to 255");
                register_write(5'd4, 32'(scan_window));
            end
            register_read(5'd4, window);
            $display("logic_bench: scanning the trained codes, %0d words a code", window[7:0]);
            scan(margins, scan_clocks, scan_status);
            if (!scan_status[ScanDoneBit]) $fatal(1, "the margin scan did not finish");
            scanned = 1'b1;
        end

        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "cannot write the output file");
        $fdisplay(fd, "ctle = %0d", ctle);
        $fdisplay(fd, "tap0 = %0d", $signed(tap0));
        $fdisplay(fd, "tap1 = %0d", $signed(tap1));
        $fdisplay(fd, "tap2 = %0d", $signed(tap2));
        $fdisplay(fd, "trim0 = %0d", $signed(trim0));
        $fdisplay(fd, "trim1 = %0d", $signed(trim1));
        $fdisplay(fd, "trim2 = %0d", $signed(trim2));
        $fdisplay(fd, "trim3 = %0d", $signed(trim3));
        $fdisplay(fd, "trim4 = %0d", $signed(trim4));
        $fdisplay(fd, "trim5 = %0d", $signed(trim5));
        $fdisplay(fd, "train_word_clocks = %0d", clocks);
        $fdisplay(fd, "done = %0d", status[0]);
        $fdisplay(fd, "timed_out = %0d", status[2]);
        $fdisplay(fd, "timeout_loop = %0d", status[4:3]);
        $fdisplay(fd, "no_signal = %0d", status[5]);
        $fdisplay(fd, "range_flags = %0d", status[13:8]);
        $fdisplay(fd, "tap_range_flags = %0d", status[26:24]);
        $fdisplay(fd, "sweep_end_flags = %0d", status[21:16]);
        $fdisplay(fd, "failed = %0d", status[FailedBit]);
        for (int l = 0; l < 3; l++) $fdisplay(fd, "chain_mv_%0d = %.6f", l, model.chain_mv[l]);
        for (int n = 0; n < 6; n++) $fdisplay(fd, "slicer_mv_%0d = %.6f", n, model.slicer_mv[n]);
        if (scanned) begin
            $fdisplay(fd, "scan_window_words = %0d", window[7:0]);
            $fdisplay(fd, "scan_word_clocks = %0d", scan_clocks);
            for (int n = 0; n < 6; n++) begin
                $fdisplay(fd, "margin_below_%0d = %0d", n, margins[n][6:0]);
                $fdisplay(fd, "margin_end_below_%0d = %0d", n, margins[n][7]);
                $fdisplay(fd, "margin_above_%0d = %0d", n, margins[n][14:8]);
                $fdisplay(fd, "margin_end_above_%0d = %0d", n, margins[n][15]);
            end
        end
        $fclose(fd);
        $display("logic_bench: wrote %s", out_file);
    endtask

    // Train many fixed-seed draws in one run and write the share that yields
    task automatic yield_run(string file);
        string out_file;
        real oma;
        int count, clocks, fd, trained, yielded, failed, timed_out, no_signal;
        longint unsigned first_seed, seed;
        logic [31:0] status;
        bit yields;
        string figures;
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out=FILE is required with +yield");
        if (!$value$plusargs("yield=%d", count) || count < 1) $fatal(1, "+yield must give a count of at least 1");
        first_seed = YieldFirstSeed;
        void'($value$plusargs("first_seed=%d", first_seed));
        if (first_seed == 0) $fatal(1, "+first_seed must not be 0, which means nominal devices");
        trained = 0;
        yielded = 0;
        failed = 0;
        timed_out = 0;
        no_signal = 0;
        for (int k = 0; k < count; k++) begin
            seed = first_seed + longint'(k);
            model_load(file);
            if ($value$plusargs("oma=%f", oma)) begin
                if (oma <= 0.0) $fatal(1, "+oma must be positive");
                model.oma_ua = oma;
            end
            model_draw(seed);
            reset_logic(seed + 1);
            train(clocks, status);
            draw_yields(status, yields, figures);
            if (status[0] && !status[2] && !status[5] && !status[FailedBit]) trained++;
            if (yields) yielded++;
            if (status[FailedBit]) failed++;
            if (status[2]) timed_out++;
            if (status[5]) no_signal++;
            $display("draw %0d: %s word_clocks=%0d failed=%0d timed_out=%0d no_signal=%0d tap_range=%03b slicer_range=%06b sweep_end=%06b chain_mv=%.1f,%.1f,%.1f%s",
                     seed, yields ? "yields" : "lost", clocks, status[FailedBit], status[2], status[5], status[26:24],
                     status[13:8], status[21:16], model.chain_mv[0], model.chain_mv[1], model.chain_mv[2], figures);
        end
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "cannot write the output file");
        $fdisplay(fd, "yield_draws = %0d", count);
        $fdisplay(fd, "yield_first_seed = %0d", first_seed);
        $fdisplay(fd, "yield_trained = %0d", trained);
        $fdisplay(fd, "yield_inside = %0d", yielded);
        $fdisplay(fd, "yield_failed = %0d", failed);
        $fdisplay(fd, "yield_timed_out = %0d", timed_out);
        $fdisplay(fd, "yield_no_signal = %0d", no_signal);
        $fclose(fd);
        $display("logic_bench: %0d of %0d draws yield, wrote %s", yielded, count, out_file);
    endtask

    // Without plusargs every case runs, then "failures = N" is printed.
    // +agreement runs only the steps of model_agreement.sv.
    // +params=FILE trains once and writes the codes and flags:
    //   +params=FILE      parameter file of the front-end model (required)
    //   +out=FILE         where the codes and flags go (required)
    //   +oma=UA           victim OMA in uA, in place of the file's oma_ua
    //   +seed=N           mismatch seed of chain and slicer offsets, 0 for nominal devices (default 0)
    //   +noise_seed=N     seed of the decision noise (default 1)
    //   +trace=FILE       codes every 16 word clocks while it trains, for the training plot
    //   +scan             runs the margin scan after a training that did not fail, and writes MARGIN0 to 5
    //   +scan_window=N    words counted at each code of the scan, in place of WINDOW's reset value
    // +params=FILE +yield=N trains N draws, seeds from +first_seed=S (default 1000), and writes their yield to +out
    initial begin
        string file;
        if ($test$plusargs("agreement")) begin
            agreement_run();
            $finish;
        end
        if ($value$plusargs("params=%s", file) && $test$plusargs("yield")) begin
            yield_run(file);
            $finish;
        end
        if ($value$plusargs("params=%s", file)) begin
            single_training(file);
            $finish;
        end

        training_case("train_100ua", NominalFile, 100.0, SeedA);
        training_case("train_200ua", NominalFile, 200.0, SeedA);
        training_case("train_400ua", NominalFile, 400.0, SeedA);
        no_light_case();
        beyond_range_case();
        outer_offsets_case();
        slicer_offset_case();
        decay_case();
        power_step_case();
        training_case("ctle_code1_file", CodeOneFile, 100.0, SeedB);
        training_case("seed_b_100ua", NominalFile, 100.0, SeedB);
        training_case("seed_c_100ua", NominalFile, 100.0, SeedC);
        training_case("seed_d_100ua", NominalFile, 100.0, SeedD);
        checker_case();
        manual_case();
        beyond_both_ranges_case("offset_beyond_both_ranges", 0, 1.0);
        beyond_both_ranges_case("offset_below_both_ranges", 2, -1.0);
        wide_coarse_case("coarse_beyond_six_bits_100ua", 100.0, 56.0, 45.0);
        wide_coarse_case("coarse_beyond_six_bits_400ua", 400.0, 40.0, 36.0);
        cut_light_case();
        scan_known_eye_case();
        scan_range_end_case();
        scan_interlock_case();
        yield_verdict_case();

        // Twenty more mismatch seeds at both ends of the range
        for (int k = 0; k < 2 * SweepSeeds; k++) begin
            longint unsigned seed;
            real oma;
            seed = SweepFirstSeed + longint'(k / 2);
            oma  = (k % 2 == 0) ? 100.0 : 400.0;
            training_case($sformatf("sweep_%0dua_seed%0d", int'(oma), seed), NominalFile, oma, seed);
        end

        // Ten seeds with the raw slicer sigma, wider chain offsets and more noise
        for (int k = 0; k < 2 * NoisySeeds; k++) begin
            longint unsigned seed;
            real oma;
            seed = NoisyFirstSeed + longint'(k / 2);
            oma  = (k % 2 == 0) ? 100.0 : 400.0;
            training_case($sformatf("noisy_%0dua_seed%0d", int'(oma), seed), NoisyFile, oma, seed);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
