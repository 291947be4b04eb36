// Threshold and CTLE training sequencer

module rx_trainer (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             word_strobe,
    input  logic [31:0]      word_next,
    input  logic             word_load,
    input  logic             start,
    input  logic [7:0]       window,
    input  logic [15:0]      settle,
    input  logic [7:0]       timeout_dark,
    input  logic [7:0]       timeout_ctle,
    input  logic [7:0]       timeout_light,
    input  logic [9:0]       manual_write,
    input  logic [6:0]       manual_value,
    input  logic [5:0]       scan_select,
    input  logic [6:0]       scan_code,
    output logic             busy,
    output logic             done,
    output logic             timed_out,
    output logic [1:0]       timeout_loop,
    output logic             failed,
    output logic             no_signal,
    output logic [5:0]       slicer_range,
    output logic [2:0]       tap_range,
    output logic [5:0]       sweep_end,
    output logic [2:0]       coarse_centred,
    output logic             dark_req,
    output logic [1:0]       ctle,
    output logic [2:0][6:0]  tap,
    output logic [5:0][6:0]  trim,
    output logic [5:0][6:0]  trained_trim,
    output logic [8:0]       code_nonnegative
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
    logic [2:0][6:0] tap_u;
    logic [5:0][6:0] trim_u;
    logic [5:0]      park;
    logic            park_tap_top;

    // Measurement of one code
    logic [15:0]      wait_words;
    logic             wait_over;
    logic [15:0]      loop_words;
    logic             loop_expired;
    logic             measuring;
    logic [8:0]       measure_words;
    logic [8:0]       measure_last;
    logic [5:0][11:0] error;
    logic [5:0][3:0]  share;
    logic [11:0]      tolerance;
    logic [2:0]       sar_bit;
    logic [5:0]       active;

    // Dark codes kept for a coarse sweep, and the end of training
    logic [5:0][6:0]  dark_trim_u;
    logic             coarse;
    logic             finishing;

    // Sweep runs per slicer, the best one kept by its middle code
    logic [6:0]       sweep_index;
    logic             last_code;
    logic [5:0][7:0]  run_length;
    logic [5:0][7:0]  best_length;
    logic [5:0][6:0]  best_middle;
    logic [5:0]       best_at_start;
    logic [5:0]       best_at_end;
    logic [5:0]       finished;
    logic [1:0]       ctle_best;
    logic [7:0]       ctle_best_width;

    // Verdicts on the last swept code
    logic [5:0]       slicer_settled;
    logic             sweep_finished;
    logic             any_failed;
    logic [5:0]       truncated;
    logic             ctle_wider;
    logic             ctle_accepted;

    // Symbol counts of the next word per phase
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
            msb_ones[k % 2]   = msb_ones[k % 2] + 4'(word_next[31 - 2 * k]);
            lsb_ones[k % 2]   = lsb_ones[k % 2] + 4'(word_next[30 - 2 * k]);
            level3[k % 2]     = level3[k % 2] + 4'(word_next[31 - 2 * k] & !word_next[30 - 2 * k]);
            not_level0[k % 2] = not_level0[k % 2] + 4'(word_next[31 - 2 * k] | word_next[30 - 2 * k]);
        end
    end

    // Pick what each slicer is judged on, less its share of the target, so
    // that a finished count is its distance from the target
    logic       light;
    logic [5:0][3:0] slicer_count;
    logic [5:0][3:0] word_target;

    assign light = (stage == CtleSettle) || (stage == CtleSweep) ||
                   (stage == LightMiddle) || (stage == LightOuter);

    always_comb begin
        for (int n = 0; n < 6; n++) begin
            case (n % 3)
                1: begin
                    slicer_count[n] = msb_ones[n / 3];
                    word_target[n]  = 4'd4;
                end
                0: begin
                    slicer_count[n] = light ? not_level0[n / 3] : lsb_ones[n / 3];
                    word_target[n]  = light ? 4'd6 : 4'd4;
                end
                default: begin
                    slicer_count[n] = light ? level3[n / 3] : lsb_ones[n / 3];
                    word_target[n]  = light ? 4'd2 : 4'd4;
                end
            endcase
        end
    end

    // Count the next word's shares while it is being packed, a clock before
    // the strobe that adds them
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            share <= '0;
        end else if (word_load) begin
            for (int n = 0; n < 6; n++) begin
                share[n] <= slicer_count[n] - word_target[n];
            end
        end
    end

    // Add a word to the counts, and compare the sums with the tolerance
    logic [5:0][11:0] share_extended;
    logic [5:0][11:0] error_next;
    logic [5:0]       in_tolerance_next;
    logic [5:0]       in_tolerance;
    logic [5:0]       above_half;

    always_comb begin
        for (int n = 0; n < 6; n++) begin
            share_extended[n]    = 12'($signed(share[n]));
            error_next[n]        = error[n] + share_extended[n];
            in_tolerance_next[n] = $signed(error_next[n]) <= $signed(tolerance) &&
                                   $signed(error_next[n]) >= -$signed(tolerance);
            above_half[n]        = $signed(error[n]) > 12'sd0;
        end
    end

    // Sweep directions: top slicers come down, the others go up
    function automatic logic [6:0] sweep_code(input int n, input logic [6:0] index);
        return (n % 3 == 2) ? 7'd127 - index : index;
    endfunction

    // Run bookkeeping at the end of one swept code
    logic             any_failed_next;
    logic [5:0]       truncated_next;
    logic [5:0][7:0]  run_length_next;
    logic [5:0][7:0]  best_length_next;
    logic [5:0][6:0]  best_middle_next;
    logic [5:0]       best_at_start_next;
    logic [5:0]       best_at_end_next;
    logic [5:0]       best_accepted_next;
    logic [5:0]       best_wider_next;
    logic [5:0]       slicer_settled_next;
    logic             sweep_finished_next;

    always_comb begin
        sweep_finished_next = 1'b1;
        any_failed_next     = 1'b0;
        for (int n = 0; n < 6; n++) begin
            logic closing;
            logic longer;
            logic taken;
            closing = in_tolerance[n] ? last_code : run_length[n] != 8'd0;
            longer  = in_tolerance[n] ? run_length[n] >= best_length[n] : run_length[n] > best_length[n];
            taken   = closing && longer && !finished[n];

            run_length_next[n]    = in_tolerance[n] ? run_length[n] + 8'd1 : 8'd0;
            best_length_next[n]   = best_length[n];
            best_middle_next[n]   = best_middle[n];
            best_at_start_next[n] = best_at_start[n];
            best_at_end_next[n]   = best_at_end[n];
            best_accepted_next[n] = best_length[n] >= 8'(MinRun);
            best_wider_next[n]    = best_length[n] > ctle_best_width;

            // Keep a closing run longer than the best, by its middle code
            if (taken) begin
                best_length_next[n]   = run_length[n] + 8'(in_tolerance[n]);
                best_middle_next[n]   = sweep_index - 7'((run_length[n] + (in_tolerance[n] ? 8'd1 : 8'd2)) >> 1);
                best_at_start_next[n] = 8'(sweep_index) == run_length[n];
                best_at_end_next[n]   = in_tolerance[n] && last_code;
                best_accepted_next[n] = in_tolerance[n] ? run_length[n] >= 8'(MinRun - 1) : run_length[n] >= 8'(MinRun);
                best_wider_next[n]    = in_tolerance[n] ? run_length[n] >= ctle_best_width : run_length[n] > ctle_best_width;
            end

            slicer_settled_next[n] = finished[n] || (best_accepted_next[n] && (!in_tolerance[n] || last_code));
            truncated_next[n]      = active[n] && (best_at_start_next[n] || best_at_end_next[n]);
            if (active[n] && !slicer_settled_next[n]) begin
                sweep_finished_next = 1'b0;
            end
            if (active[n] && !best_accepted_next[n]) begin
                any_failed_next = 1'b1;
            end
        end
        if (last_code) begin
            sweep_finished_next = 1'b1;
        end
    end

    // A run cut off by an end of the trim range is only a lower bound on its eye,
    // so the other phase's run decides unless both are cut off
    logic [1:0] top_cut;
    logic [1:0] top_cut_next;
    logic       ctle_wider_next;
    logic       ctle_accepted_next;
    logic [7:0] ctle_width;

    assign top_cut[0]      = best_at_start[2] || best_at_end[2];
    assign top_cut[1]      = best_at_start[5] || best_at_end[5];
    assign top_cut_next[0] = best_at_start_next[2] || best_at_end_next[2];
    assign top_cut_next[1] = best_at_start_next[5] || best_at_end_next[5];

    always_comb begin
        case (top_cut_next)
            2'b01: begin
                ctle_wider_next    = best_wider_next[5];
                ctle_accepted_next = best_accepted_next[5];
            end
            2'b10: begin
                ctle_wider_next    = best_wider_next[2];
                ctle_accepted_next = best_accepted_next[2];
            end
            2'b11: begin
                ctle_wider_next    = best_wider_next[2] || best_wider_next[5];
                ctle_accepted_next = best_accepted_next[2] || best_accepted_next[5];
            end
            default: begin
                ctle_wider_next    = best_wider_next[2] && best_wider_next[5];
                ctle_accepted_next = best_accepted_next[2] && best_accepted_next[5];
            end
        endcase
    end

    always_comb begin
        if (top_cut == 2'b01) begin
            ctle_width = best_length[5];
        end else if (top_cut == 2'b10) begin
            ctle_width = best_length[2];
        end else if (top_cut == 2'b11) begin
            ctle_width = (best_length[2] > best_length[5]) ? best_length[2] : best_length[5];
        end else begin
            ctle_width = (best_length[2] < best_length[5]) ? best_length[2] : best_length[5];
        end
    end

    // Coarse codes of a finished sweep
    logic [5:0] coarse_slicers;
    logic [2:0][6:0] coarse_centre;

    always_comb begin
        for (int l = 0; l < 3; l++) begin
            logic [7:0] both;
            coarse_slicers[l]     = truncated[l] || truncated[l + 3];
            coarse_slicers[l + 3] = truncated[l] || truncated[l + 3];
            both = 8'(sweep_code(l, best_middle[l])) + 8'(sweep_code(l + 3, best_middle[l + 3]));
            coarse_centre[l] = both[7:1];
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

    // Registered codes to the front end, and a second, inverted copy of
    // each code's sign for the upper half of its read-back
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap              <= '0;
            trim             <= '0;
            code_nonnegative <= '1;
        end else begin
            for (int l = 0; l < 3; l++) begin
                tap[l]              <= tap_u[l] ^ 7'h40;
                code_nonnegative[l] <= tap_u[l] >= 7'h40;
            end
            if (park_tap_top) begin
                tap[2]              <= 7'h3f;
                code_nonnegative[2] <= 1'b1;
            end
            for (int n = 0; n < 6; n++) begin
                if (park[n]) begin
                    trim[n]                 <= 7'h3f;
                    code_nonnegative[3 + n] <= 1'b1;
                end else if (scan_select[n]) begin
                    trim[n]                 <= scan_code;
                    code_nonnegative[3 + n] <= !scan_code[6];
                end else begin
                    trim[n]                 <= trim_u[n] ^ 7'h40;
                    code_nonnegative[3 + n] <= trim_u[n] >= 7'h40;
                end
            end
        end
    end

    // Trained codes for the margin scan, which steps away from them
    always_comb begin
        for (int n = 0; n < 6; n++) begin
            trained_trim[n] = trim_u[n] ^ 7'h40;
        end
    end

    // A level whose coarse search and one of its slicers' dark searches both
    // ended at a range end keeps an offset that no code cancels
    logic [2:0] tap_at_end;
    logic [5:0] trim_at_end;
    logic [2:0] level_failed;

    always_comb begin
        for (int l = 0; l < 3; l++) begin
            tap_at_end[l] = tap_u[l] == 7'h00 || tap_u[l] == 7'h7f;
        end
        for (int n = 0; n < 6; n++) begin
            trim_at_end[n] = trim_u[n] == 7'h00 || trim_u[n] == 7'h7f;
        end
        for (int l = 0; l < 3; l++) begin
            level_failed[l] = tap_at_end[l] && (trim_at_end[l] || trim_at_end[l + 3]);
        end
    end

    // Window settings, a clock after their register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tolerance    <= '0;
            measure_last <= '0;
        end else begin
            tolerance    <= 12'(window) >> 2;
            measure_last <= 9'(FlushWords) + 9'(window) - 9'd1;
        end
    end

    // Start one code: set the trial codes, then flush and count
    task automatic begin_measure();
        measuring     <= 1'b1;
        measure_words <= '0;
        error         <= '0;
    endtask

    task automatic clear_runs(input logic [5:0] slicers);
        finished      <= '0;
        active        <= slicers;
        sweep_index   <= '0;
        last_code     <= 1'b0;
        run_length    <= '0;
        best_length   <= '0;
        best_middle   <= '1;
        best_at_start <= '1;
        best_at_end   <= '0;
    endtask

    task automatic begin_sweep(input logic [5:0] slicers);
        coarse <= 1'b0;
        clear_runs(slicers);
        for (int n = 0; n < 6; n++) begin
            if (slicers[n]) begin
                trim_u[n] <= sweep_code(n, 7'd0);
            end
        end
        begin_measure();
    endtask

    // Sweep a level's coarse code with both its slicers at their dark trims
    task automatic begin_coarse_sweep(input logic [5:0] slicers);
        coarse <= 1'b1;
        clear_runs(slicers);
        for (int n = 0; n < 6; n++) begin
            if (slicers[n]) begin
                tap_u[n % 3] <= sweep_code(n, 7'd0);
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

    // The sequencer acts on the strobe of each word. In the clock before it,
    // with no other change, it closes the runs of a swept code and registers
    // its verdicts, the time-out and the end of a wait, so that neither clock
    // carries both.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage           <= Idle;
            busy            <= 1'b0;
            done            <= 1'b0;
            timed_out       <= 1'b0;
            timeout_loop    <= '0;
            failed          <= 1'b0;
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
            tap_u           <= {3{7'h40}};
            trim_u          <= {6{7'h40}};
            park            <= '0;
            park_tap_top    <= 1'b0;
            wait_words      <= '0;
            wait_over       <= 1'b0;
            loop_words      <= '0;
            loop_expired    <= 1'b0;
            measuring       <= 1'b0;
            measure_words   <= '0;
            error           <= '0;
            in_tolerance    <= '0;
            sar_bit         <= '0;
            active          <= '0;
            sweep_index     <= '0;
            run_length      <= '0;
            best_length     <= '0;
            best_middle     <= '1;
            best_at_start   <= '1;
            best_at_end     <= '0;
            slicer_settled  <= '0;
            sweep_finished  <= 1'b0;
            any_failed      <= 1'b0;
            truncated       <= '0;
            last_code       <= 1'b0;
            ctle_wider      <= 1'b0;
            ctle_accepted   <= 1'b0;
            ctle_best       <= '0;
            ctle_best_width <= '0;
        end else if (finishing) begin
            // Raise done once the last codes have reached the outputs
            finishing <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b1;
        end else if (stage == Idle || stage == Finished) begin
            // Manual writes, and the start of training
            for (int n = 0; n < 6; n++) begin
                if (manual_write[n]) begin
                    trim_u[n] <= manual_value ^ 7'h40;
                end
            end
            for (int l = 0; l < 3; l++) begin
                if (manual_write[6 + l]) begin
                    tap_u[l] <= manual_value ^ 7'h40;
                end
            end
            if (manual_write[9]) begin
                ctle <= manual_value[1:0];
            end
            if (start) begin
                stage          <= DarkSettle;
                busy           <= 1'b1;
                done           <= 1'b0;
                timed_out      <= 1'b0;
                timeout_loop   <= '0;
                failed         <= 1'b0;
                no_signal      <= 1'b0;
                slicer_range   <= '0;
                tap_range      <= '0;
                sweep_end      <= '0;
                coarse_centred <= '0;
                dark_req       <= 1'b1;
                tap_u          <= {3{7'h40}};
                trim_u         <= {6{7'h40}};
                park           <= '0;
                park_tap_top   <= 1'b0;
                wait_words     <= '0;
                wait_over      <= settle == 16'd0;
                loop_words     <= '0;
                loop_expired   <= timeout_dark == 8'd0;
                measuring      <= 1'b0;
            end
        end else if (!word_strobe) begin
            // Judge in the clock before the strobe. Outside a sweep the runs
            // are left with values that the next sweep clears unread.
            loop_expired <= loop_words >= loop_limit;
            wait_over    <= wait_words >= settle;
            if (!measuring) begin
                for (int n = 0; n < 6; n++) begin
                    if (!finished[n]) begin
                        run_length[n]    <= run_length_next[n];
                        best_length[n]   <= best_length_next[n];
                        best_middle[n]   <= best_middle_next[n];
                        best_at_start[n] <= best_at_start_next[n];
                        best_at_end[n]   <= best_at_end_next[n];
                    end
                end
                slicer_settled <= slicer_settled_next;
                sweep_finished <= sweep_finished_next;
                any_failed     <= any_failed_next;
                truncated      <= truncated_next;
                ctle_wider     <= ctle_wider_next;
                ctle_accepted  <= ctle_accepted_next;
            end
        end else if (loop_expired) begin
            // Give up on the loop that ran out of time
            stage        <= Finished;
            finishing    <= 1'b1;
            timed_out    <= 1'b1;
            timeout_loop <= loop;
            dark_req     <= 1'b0;
            park         <= '0;
            park_tap_top <= 1'b0;
            measuring    <= 1'b0;
        end else begin
            loop_words <= loop_words + 16'd1;

            if (measuring) begin
                // Flush the pipeline, then count the window
                measure_words <= measure_words + 9'd1;
                if (measure_words >= 9'(FlushWords)) begin
                    for (int n = 0; n < 6; n++) begin
                        error[n] <= error_next[n];
                    end
                    in_tolerance <= in_tolerance_next;
                end
                if (measure_words == measure_last) begin
                    measuring <= 1'b0;
                end
            end else begin
                case (stage)
                    DarkSettle: begin
                        // Wait for the mean to decay with the photodiode dark
                        wait_words <= wait_words + 16'd1;
                        if (wait_over) begin
                            stage        <= CoarseMiddleBottom;
                            active       <= 6'b000011;
                            park         <= 6'b000100;
                            park_tap_top <= 1'b1;
                            sar_bit      <= 3'd6;
                            tap_u[0]     <= 7'h40;
                            tap_u[1]     <= 7'h40;
                            begin_measure();
                        end
                    end

                    CoarseMiddleBottom, CoarseTop, TrimMiddleBottom, TrimTop: begin
                        // Keep the trial bit while the slicer still decides 1 too often
                        for (int n = 0; n < 6; n++) begin
                            if (active[n]) begin
                                if (stage == CoarseMiddleBottom || stage == CoarseTop) begin
                                    tap_u[n % 3] <= sar_step(tap_u[n % 3], sar_bit, above_half[n]);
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
                                    sar_bit      <= 3'd6;
                                    tap_u[2]     <= 7'h40;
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
                        tap_range    <= tap_at_end;
                        slicer_range <= trim_at_end;
                        dark_trim_u  <= trim_u;
                        park         <= '0;
                        dark_req     <= 1'b0;
                        wait_words   <= '0;
                        loop_words   <= '0;
                        if (level_failed != '0) begin
                            // Stop with the dark codes, since no light sweep can mend the level
                            stage     <= Finished;
                            finishing <= 1'b1;
                            failed    <= 1'b1;
                        end else begin
                            stage <= CtleSettle;
                        end
                    end

                    CtleSettle: begin
                        // Wait for the mean to settle with light
                        wait_words <= wait_words + 16'd1;
                        if (wait_over) begin
                            stage           <= CtleSweep;
                            ctle            <= 2'd0;
                            ctle_best       <= 2'd0;
                            ctle_best_width <= '0;
                            begin_sweep(6'b100100);
                        end
                    end

                    CtleSweep, LightMiddle, LightOuter: begin
                        if (!sweep_finished) begin
                            // Step every swept slicer one code inward. A slicer that is done is set to
                            // its midpoint at once: swept on past its eye it would put bubbles into the
                            // Gray codes that the other slicers of its phase are counted on.
                            sweep_index <= sweep_index + 7'd1;
                            last_code   <= sweep_index == 7'd126;
                            finished    <= finished | (active & slicer_settled);
                            for (int n = 0; n < 6; n++) begin
                                if (active[n] && coarse) begin
                                    if (slicer_settled[n % 3] && slicer_settled[n % 3 + 3]) begin
                                        tap_u[n % 3] <= coarse_centre[n % 3];
                                    end else begin
                                        tap_u[n % 3] <= sweep_code(n, sweep_index + 7'd1);
                                    end
                                end else if (active[n]) begin
                                    if (slicer_settled[n]) begin
                                        trim_u[n] <= sweep_code(n, best_middle[n]);
                                    end else begin
                                        trim_u[n] <= sweep_code(n, sweep_index + 7'd1);
                                    end
                                end
                            end
                            begin_measure();
                        end else if (stage == CtleSweep) begin
                            // Keep the code whose worse top slicer has the widest run
                            if (ctle_wider) begin
                                ctle_best       <= ctle;
                                ctle_best_width <= ctle_width;
                            end
                            if (ctle != 2'd3) begin
                                ctle <= ctle + 2'd1;
                                begin_sweep(6'b100100);
                            end else if (ctle_accepted && ctle_wider) begin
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
                            if (any_failed) begin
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
                                        trim_u[n] <= sweep_code(n, best_middle[n]);
                                    end
                                end
                                begin_coarse_sweep(coarse_slicers);
                            end else begin
                                for (int n = 0; n < 6; n++) begin
                                    if (active[n]) begin
                                        trim_u[n] <= sweep_code(n, best_middle[n]);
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
