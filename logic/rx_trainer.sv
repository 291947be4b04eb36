// Threshold and CTLE training sequencer

module rx_trainer (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             word_strobe,
    input  logic [31:0]      word,
    input  logic             start,
    input  logic [7:0]       window,
    input  logic [15:0]      settle,
    input  logic [7:0]       timeout_dark,
    input  logic [7:0]       timeout_ctle,
    input  logic [7:0]       timeout_light,
    input  logic             manual_write,
    input  logic [3:0]       manual_select,
    input  logic [6:0]       manual_value,
    output logic             busy,
    output logic             done,
    output logic             timed_out,
    output logic [1:0]       timeout_loop,
    output logic             no_signal,
    output logic [5:0]       slicer_range,
    output logic [2:0]       tap_range,
    output logic [5:0]       sweep_end,
    output logic [2:0]       coarse_centred,
    output logic             dark_req,
    output logic [1:0]       ctle,
    output logic [2:0][5:0]  tap,
    output logic [5:0][6:0]  trim
);

    // Words discarded after a code change, then the eight-code rule
    localparam int FlushWords = 4;
    localparam int MinRun = 8;

    // Loop names as reported in STATUS
    localparam logic [1:0] LoopDark = 2'd1;
    localparam logic [1:0] LoopCtle = 2'd2;
    localparam logic [1:0] LoopLight = 2'd3;

    typedef enum logic [3:0] {
        Idle,
        DarkSettle,
        CoarseMiddleBottom,
        CoarseTop,
        TrimMiddleBottom,
        TrimTop,
        DarkDone,
        CtleSettle,
        CtleSweep,
        LightMiddle,
        LightOuter,
        Finished
    } stage_t;

    stage_t stage;

    // Offset-binary working codes and parking
    logic [2:0][5:0] tap_u;
    logic [5:0][6:0] trim_u;
    logic [5:0]      park;
    logic            park_tap_top;

    // Measurement of one code
    logic [15:0] wait_words;
    logic [15:0] loop_words;
    logic        measuring;
    logic [7:0]  measure_words;
    logic [5:0][11:0] count;
    logic [2:0]  sar_bit;
    logic [5:0]  active;

    // Dark codes kept for a coarse sweep, and the end of training
    logic [5:0][6:0]  dark_trim_u;
    logic             coarse;
    logic             finishing;

    // Sweep runs per slicer
    logic [6:0]       sweep_index;
    logic [5:0][7:0]  run_length;
    logic [5:0][6:0]  run_start;
    logic [5:0][7:0]  best_length;
    logic [5:0][6:0]  best_start;
    logic [5:0]       best_at_end;
    logic [1:0]       ctle_best;
    logic [7:0]       ctle_best_width;

    // Symbol counts of one word per phase
    logic [1:0][3:0] msb_ones;
    logic [1:0][3:0] lsb_ones;
    logic [1:0][3:0] level3;
    logic [1:0][3:0] not_level0;

    always_comb begin
        msb_ones   = '0;
        lsb_ones   = '0;
        level3     = '0;
        not_level0 = '0;
        for (int k = 0; k < 16; k++) begin
            msb_ones[k % 2]   = msb_ones[k % 2] + 4'(word[31 - 2 * k]);
            lsb_ones[k % 2]   = lsb_ones[k % 2] + 4'(word[30 - 2 * k]);
            level3[k % 2]     = level3[k % 2] + 4'(word[31 - 2 * k] & !word[30 - 2 * k]);
            not_level0[k % 2] = not_level0[k % 2] + 4'(word[31 - 2 * k] | word[30 - 2 * k]);
        end
    end

    // Pick what each slicer is judged on
    logic       light;
    logic [5:0][3:0] slicer_count;

    assign light = (stage == CtleSettle) || (stage == CtleSweep) ||
                   (stage == LightMiddle) || (stage == LightOuter);

    always_comb begin
        for (int n = 0; n < 6; n++) begin
            case (n % 3)
                1: slicer_count[n] = msb_ones[n / 3];
                0: slicer_count[n] = light ? not_level0[n / 3] : lsb_ones[n / 3];
                default: slicer_count[n] = light ? level3[n / 3] : lsb_ones[n / 3];
            endcase
        end
    end

    // Targets in counts of 8 x window symbols a phase
    logic [11:0] half_target;
    logic [11:0] tolerance;
    logic [5:0][11:0] target;
    logic [5:0] in_tolerance;
    logic [5:0] above_half;

    assign half_target = 12'(window) << 2;
    assign tolerance   = 12'(window) >> 2;

    always_comb begin
        for (int n = 0; n < 6; n++) begin
            case (n % 3)
                1: target[n] = 12'(window) << 2;
                0: target[n] = 12'(window) * 12'd6;
                default: target[n] = 12'(window) << 1;
            endcase
            if (count[n] >= target[n]) begin
                in_tolerance[n] = (count[n] - target[n]) <= tolerance;
            end else begin
                in_tolerance[n] = (target[n] - count[n]) <= tolerance;
            end
            above_half[n] = count[n] > half_target;
        end
    end

    // Sweep directions: top slicers come down, the others go up
    function automatic logic [6:0] sweep_code(input int n, input logic [6:0] index);
        return (n % 3 == 2) ? 7'd127 - index : index;
    endfunction

    function automatic logic [5:0] tap_sweep_code(input int n, input logic [6:0] index);
        return (n % 3 == 2) ? 6'd63 - index[5:0] : index[5:0];
    endfunction

    // Run bookkeeping at the end of one swept code
    logic             last_code;
    logic [5:0][7:0]  run_length_next;
    logic [5:0][6:0]  run_start_next;
    logic [5:0][7:0]  best_length_next;
    logic [5:0][6:0]  best_start_next;
    logic [5:0]       best_at_end_next;
    logic [5:0]       slicer_settled;
    logic [5:0]       finished;
    logic             sweep_finished;

    assign last_code = coarse ? sweep_index == 7'd63 : sweep_index == 7'd127;

    always_comb begin
        sweep_finished = 1'b1;
        for (int n = 0; n < 6; n++) begin
            logic [7:0] closing_length;
            logic [6:0] closing_start;
            logic       closing;
            run_length_next[n]  = in_tolerance[n] ? run_length[n] + 8'd1 : 8'd0;
            run_start_next[n]   = (in_tolerance[n] && run_length[n] == 0) ? sweep_index : run_start[n];
            closing_length      = in_tolerance[n] ? run_length[n] + 8'd1 : run_length[n];
            closing_start       = run_start_next[n];
            closing             = in_tolerance[n] ? last_code : (run_length[n] != 0);
            best_length_next[n] = best_length[n];
            best_start_next[n]  = best_start[n];
            best_at_end_next[n] = best_at_end[n];
            if (closing && closing_length > best_length[n]) begin
                best_length_next[n] = closing_length;
                best_start_next[n]  = closing_start;
                best_at_end_next[n] = in_tolerance[n] && last_code;
            end

            // A slicer whose accepted run has closed keeps its result
            if (finished[n]) begin
                run_length_next[n]  = run_length[n];
                run_start_next[n]   = run_start[n];
                best_length_next[n] = best_length[n];
                best_start_next[n]  = best_start[n];
                best_at_end_next[n] = best_at_end[n];
            end
            slicer_settled[n] = finished[n] ||
                                (best_length_next[n] >= 8'(MinRun) && (!in_tolerance[n] || last_code));
            if (active[n] && !slicer_settled[n]) begin
                sweep_finished = 1'b0;
            end
        end
        if (last_code) begin
            sweep_finished = 1'b1;
        end
    end

    // Verdicts of a finished sweep
    logic [7:0] ctle_width;
    logic [5:0] sweep_failed;
    logic [5:0] truncated;
    logic [5:0] coarse_slicers;
    logic [2:0][5:0] coarse_centre;

    // A run cut off by an end of the trim range is only a lower bound on its eye,
    // so the other phase's run decides unless both are cut off
    logic [1:0] top_cut;

    assign top_cut[0] = best_start_next[2] == 7'd0 || best_at_end_next[2];
    assign top_cut[1] = best_start_next[5] == 7'd0 || best_at_end_next[5];

    always_comb begin
        if (top_cut == 2'b01) begin
            ctle_width = best_length_next[5];
        end else if (top_cut == 2'b10) begin
            ctle_width = best_length_next[2];
        end else if (top_cut == 2'b11) begin
            ctle_width = (best_length_next[2] > best_length_next[5]) ? best_length_next[2] : best_length_next[5];
        end else begin
            ctle_width = (best_length_next[2] < best_length_next[5]) ? best_length_next[2] : best_length_next[5];
        end
    end

    always_comb begin
        for (int n = 0; n < 6; n++) begin
            sweep_failed[n] = active[n] && best_length_next[n] < 8'(MinRun);
            truncated[n]    = active[n] && (best_start_next[n] == 7'd0 || best_at_end_next[n]);
        end
        for (int l = 0; l < 3; l++) begin
            logic [6:0] both;
            coarse_slicers[l]     = truncated[l] || truncated[l + 3];
            coarse_slicers[l + 3] = truncated[l] || truncated[l + 3];
            both = 7'(coarse_midpoint(l, best_start_next[l], best_length_next[l])) +
                   7'(coarse_midpoint(l + 3, best_start_next[l + 3], best_length_next[l + 3]));
            coarse_centre[l] = both[6:1];
        end
    end

    // Settle one bit of a search and try the next one below it
    function automatic logic [6:0] sar_step(input logic [6:0] code, input logic [2:0] position, input logic keep);
        logic [6:0] mask;
        mask     = 7'd1 << position;
        sar_step = keep ? code : code & ~mask;
        if (position != 3'd0) begin
            sar_step = sar_step | (mask >> 1);
        end
    endfunction

    // Midpoint of the best run in offset binary
    function automatic logic [6:0] midpoint(input int n, input logic [6:0] first, input logic [7:0] length);
        logic [6:0] middle;
        middle = first + 7'((length - 8'd1) >> 1);
        return sweep_code(n, middle);
    endfunction

    function automatic logic [5:0] coarse_midpoint(input int n, input logic [6:0] first, input logic [7:0] length);
        logic [6:0] middle;
        middle = first + 7'((length - 8'd1) >> 1);
        return tap_sweep_code(n, middle);
    endfunction

    // Time-out of the running loop
    logic [1:0]  loop;
    logic [15:0] loop_limit;

    always_comb begin
        case (stage)
            DarkSettle, CoarseMiddleBottom, CoarseTop, TrimMiddleBottom, TrimTop, DarkDone: loop = LoopDark;
            CtleSettle, CtleSweep: loop = LoopCtle;
            LightMiddle, LightOuter: loop = LoopLight;
            default: loop = 2'd0;
        endcase
        case (loop)
            LoopDark: loop_limit = {timeout_dark, 8'd0};
            LoopCtle: loop_limit = {timeout_ctle, 8'd0};
            default: loop_limit = {timeout_light, 8'd0};
        endcase
    end

    // Registered codes to the front end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap  <= '0;
            trim <= '0;
        end else begin
            for (int l = 0; l < 3; l++) begin
                tap[l] <= tap_u[l] ^ 6'h20;
            end
            if (park_tap_top) begin
                tap[2] <= 6'h1f;
            end
            for (int n = 0; n < 6; n++) begin
                trim[n] <= park[n] ? 7'h3f : trim_u[n] ^ 7'h40;
            end
        end
    end

    // Start one code: set the trial codes, then flush and count
    task automatic begin_measure();
        measuring     <= 1'b1;
        measure_words <= '0;
        count         <= '0;
    endtask

    task automatic begin_sweep(input logic [5:0] slicers);
        coarse      <= 1'b0;
        finished    <= '0;
        active      <= slicers;
        sweep_index <= '0;
        run_length  <= '0;
        run_start   <= '0;
        best_length <= '0;
        best_start  <= '0;
        best_at_end <= '0;
        for (int n = 0; n < 6; n++) begin
            if (slicers[n]) begin
                trim_u[n] <= sweep_code(n, 7'd0);
            end
        end
        begin_measure();
    endtask

    // Sweep a level's coarse code with both its slicers at their dark trims
    task automatic begin_coarse_sweep(input logic [5:0] slicers);
        coarse      <= 1'b1;
        finished    <= '0;
        active      <= slicers;
        sweep_index <= '0;
        run_length  <= '0;
        run_start   <= '0;
        best_length <= '0;
        best_start  <= '0;
        best_at_end <= '0;
        for (int n = 0; n < 6; n++) begin
            if (slicers[n]) begin
                tap_u[n % 3] <= tap_sweep_code(n, 7'd0);
                trim_u[n]    <= dark_trim_u[n];
            end
        end
        begin_measure();
    endtask

    task automatic next_light_stage();
        if (stage == LightMiddle) begin
            stage <= LightOuter;
            begin_sweep(6'b101101);
        end else begin
            stage     <= Finished;
            finishing <= 1'b1;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage           <= Idle;
            busy            <= 1'b0;
            done            <= 1'b0;
            timed_out       <= 1'b0;
            timeout_loop    <= '0;
            no_signal       <= 1'b0;
            slicer_range    <= '0;
            tap_range       <= '0;
            sweep_end       <= '0;
            coarse_centred  <= '0;
            dark_trim_u     <= '0;
            coarse          <= 1'b0;
            finished        <= '0;
            finishing       <= 1'b0;
            dark_req        <= 1'b0;
            ctle            <= '0;
            tap_u           <= {3{6'h20}};
            trim_u          <= {6{7'h40}};
            park            <= '0;
            park_tap_top    <= 1'b0;
            wait_words      <= '0;
            loop_words      <= '0;
            measuring       <= 1'b0;
            measure_words   <= '0;
            count           <= '0;
            sar_bit         <= '0;
            active          <= '0;
            sweep_index     <= '0;
            run_length      <= '0;
            run_start       <= '0;
            best_length     <= '0;
            best_start      <= '0;
            best_at_end     <= '0;
            ctle_best       <= '0;
            ctle_best_width <= '0;
        end else if (finishing) begin
            // Raise done once the last codes have reached the outputs
            finishing <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b1;
        end else if (stage == Idle || stage == Finished) begin
            // Manual writes, and the start of training
            if (manual_write) begin
                if (manual_select < 4'd6) begin
                    trim_u[manual_select] <= manual_value ^ 7'h40;
                end else if (manual_select < 4'd9) begin
                    tap_u[manual_select - 4'd6] <= manual_value[5:0] ^ 6'h20;
                end else if (manual_select == 4'd9) begin
                    ctle <= manual_value[1:0];
                end
            end
            if (start) begin
                stage        <= DarkSettle;
                busy         <= 1'b1;
                done         <= 1'b0;
                timed_out    <= 1'b0;
                timeout_loop <= '0;
                no_signal    <= 1'b0;
                slicer_range <= '0;
                tap_range    <= '0;
                sweep_end    <= '0;
                coarse_centred <= '0;
                dark_req     <= 1'b1;
                tap_u        <= {3{6'h20}};
                trim_u       <= {6{7'h40}};
                park         <= '0;
                park_tap_top <= 1'b0;
                wait_words   <= '0;
                loop_words   <= '0;
                measuring    <= 1'b0;
            end
        end else if (word_strobe && loop_words >= loop_limit) begin
            // Give up on the loop that ran out of time
            stage        <= Finished;
            finishing    <= 1'b1;
            timed_out    <= 1'b1;
            timeout_loop <= loop;
            dark_req     <= 1'b0;
            park         <= '0;
            park_tap_top <= 1'b0;
            measuring    <= 1'b0;
        end else if (word_strobe) begin
            loop_words <= loop_words + 16'd1;

            if (measuring) begin
                // Flush the pipeline, then count the window
                measure_words <= measure_words + 8'd1;
                if (measure_words >= 8'(FlushWords)) begin
                    for (int n = 0; n < 6; n++) begin
                        count[n] <= count[n] + 12'(slicer_count[n]);
                    end
                end
                if (measure_words == 8'(FlushWords) + window - 8'd1) begin
                    measuring <= 1'b0;
                end
            end else begin
                case (stage)
                    DarkSettle: begin
                        // Wait for the mean to decay with the photodiode dark
                        wait_words <= wait_words + 16'd1;
                        if (wait_words >= settle) begin
                            stage        <= CoarseMiddleBottom;
                            active       <= 6'b000011;
                            park         <= 6'b000100;
                            park_tap_top <= 1'b1;
                            sar_bit      <= 3'd5;
                            tap_u[0]     <= 6'h20;
                            tap_u[1]     <= 6'h20;
                            begin_measure();
                        end
                    end

                    CoarseMiddleBottom, CoarseTop, TrimMiddleBottom, TrimTop: begin
                        // Keep the trial bit while the slicer still decides 1 too often
                        for (int n = 0; n < 6; n++) begin
                            if (active[n]) begin
                                if (stage == CoarseMiddleBottom || stage == CoarseTop) begin
                                    tap_u[n % 3] <= 6'(sar_step({1'b0, tap_u[n % 3]}, sar_bit, above_half[n]));
                                end else begin
                                    trim_u[n] <= sar_step(trim_u[n], sar_bit, above_half[n]);
                                end
                            end
                        end

                        if (sar_bit != 0) begin
                            sar_bit <= sar_bit - 3'd1;
                            begin_measure();
                        end else begin
                            case (stage)
                                CoarseMiddleBottom: begin
                                    stage        <= CoarseTop;
                                    active       <= 6'b000100;
                                    park         <= 6'b000001;
                                    park_tap_top <= 1'b0;
                                    sar_bit      <= 3'd5;
                                    tap_u[2]     <= 6'h20;
                                    begin_measure();
                                end
                                CoarseTop: begin
                                    stage   <= TrimMiddleBottom;
                                    active  <= 6'b011011;
                                    park    <= 6'b100100;
                                    sar_bit <= 3'd6;
                                    for (int n = 0; n < 6; n++) begin
                                        if (n % 3 != 2) begin
                                            trim_u[n] <= 7'h40;
                                        end
                                    end
                                    begin_measure();
                                end
                                TrimMiddleBottom: begin
                                    stage     <= TrimTop;
                                    active    <= 6'b100100;
                                    park      <= 6'b001001;
                                    sar_bit   <= 3'd6;
                                    trim_u[2] <= 7'h40;
                                    trim_u[5] <= 7'h40;
                                    begin_measure();
                                end
                                default: begin
                                    stage <= DarkDone;
                                end
                            endcase
                        end
                    end

                    DarkDone: begin
                        // Flag searches that ended at a range end, then let the light in
                        for (int l = 0; l < 3; l++) begin
                            tap_range[l] <= tap_u[l] == 6'h00 || tap_u[l] == 6'h3f;
                        end
                        for (int n = 0; n < 6; n++) begin
                            slicer_range[n] <= trim_u[n] == 7'h00 || trim_u[n] == 7'h7f;
                        end
                        dark_trim_u <= trim_u;
                        stage      <= CtleSettle;
                        park       <= '0;
                        dark_req   <= 1'b0;
                        wait_words <= '0;
                        loop_words <= '0;
                    end

                    CtleSettle: begin
                        // Wait for the mean to settle with light
                        wait_words <= wait_words + 16'd1;
                        if (wait_words >= settle) begin
                            stage           <= CtleSweep;
                            ctle            <= 2'd0;
                            ctle_best       <= 2'd0;
                            ctle_best_width <= '0;
                            begin_sweep(6'b100100);
                        end
                    end

                    CtleSweep, LightMiddle, LightOuter: begin
                        run_length  <= run_length_next;
                        run_start   <= run_start_next;
                        best_length <= best_length_next;
                        best_start  <= best_start_next;
                        best_at_end <= best_at_end_next;

                        if (!sweep_finished) begin
                            // Step every swept slicer one code inward. A slicer that is done is set to
                            // its midpoint at once: swept on past its eye it would put bubbles into the
                            // Gray codes that the other slicers of its phase are counted on.
                            sweep_index <= sweep_index + 7'd1;
                            finished    <= finished | (active & slicer_settled);
                            for (int n = 0; n < 6; n++) begin
                                if (active[n] && coarse) begin
                                    if (slicer_settled[n % 3] && slicer_settled[n % 3 + 3]) begin
                                        tap_u[n % 3] <= coarse_centre[n % 3];
                                    end else begin
                                        tap_u[n % 3] <= tap_sweep_code(n, sweep_index + 7'd1);
                                    end
                                end else if (active[n]) begin
                                    if (slicer_settled[n]) begin
                                        trim_u[n] <= midpoint(n, best_start_next[n], best_length_next[n]);
                                    end else begin
                                        trim_u[n] <= sweep_code(n, sweep_index + 7'd1);
                                    end
                                end
                            end
                            begin_measure();
                        end else if (stage == CtleSweep) begin
                            // Keep the code whose worse top slicer has the widest run
                            if (ctle_width > ctle_best_width) begin
                                ctle_best       <= ctle;
                                ctle_best_width <= ctle_width;
                            end
                            if (ctle != 2'd3) begin
                                ctle <= ctle + 2'd1;
                                begin_sweep(6'b100100);
                            end else if (ctle_width >= 8'(MinRun) && ctle_width > ctle_best_width) begin
                                ctle  <= 2'd3;
                                stage <= LightMiddle;
                                loop_words <= '0;
                                begin_sweep(6'b010010);
                            end else if (ctle_best_width >= 8'(MinRun)) begin
                                ctle  <= ctle_best;
                                stage <= LightMiddle;
                                loop_words <= '0;
                                begin_sweep(6'b010010);
                            end else begin
                                // No eye at any code: search again until the time-out
                                no_signal       <= 1'b1;
                                ctle            <= 2'd0;
                                ctle_best_width <= '0;
                                begin_sweep(6'b100100);
                            end
                        end else begin
                            // Accept slicers with at least eight codes on target
                            if (sweep_failed != '0) begin
                                if (coarse) begin
                                    begin_coarse_sweep(active);
                                end else begin
                                    begin_sweep(active);
                                end
                            end else if (coarse) begin
                                // Centre the level on both phases' midpoints, trims stay dark
                                for (int l = 0; l < 3; l++) begin
                                    if (active[l]) begin
                                        tap_u[l]          <= coarse_centre[l];
                                        coarse_centred[l] <= 1'b1;
                                        sweep_end[l]      <= truncated[l];
                                        sweep_end[l + 3]  <= truncated[l + 3];
                                    end
                                end
                                next_light_stage();
                            end else if (truncated != '0) begin
                                // The eye is wider than the trim range: sweep the coarse code
                                for (int n = 0; n < 6; n++) begin
                                    if (active[n] && !coarse_slicers[n]) begin
                                        trim_u[n] <= midpoint(n, best_start_next[n], best_length_next[n]);
                                    end
                                end
                                begin_coarse_sweep(coarse_slicers);
                            end else begin
                                for (int n = 0; n < 6; n++) begin
                                    if (active[n]) begin
                                        trim_u[n] <= midpoint(n, best_start_next[n], best_length_next[n]);
                                    end
                                end
                                next_light_stage();
                            end
                        end
                    end

                    default: begin
                        stage <= Idle;
                    end
                endcase
            end
        end
    end

endmodule
