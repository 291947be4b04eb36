// Sampled front-end model of the lane

// Written in the part of SystemVerilog that Verilator and Icarus share, so that both give the same decisions.
// It is a module, not a class, because Icarus 13 keeps a single element of any array inside a class.
module frontend_model (
    input  logic        clk250,
    input  logic        running,
    input  logic        dark_req,
    input  logic [41:0] trims,
    input  logic [20:0] taps_in,
    input  logic [1:0]  ctle,
    output logic [15:0] data
);

    // File parameters; pulse and aggressor taps are flat, see pulse_at and aggressor_at
    string file_name;
    real   oma_ua;
    real   mean_decay;
    real   gain_ref;
    int    taps;
    real   pulse[192];
    real   aggressor[48];
    real   aggressor_oma_ua;
    real   noise_mv[6];
    real   offset_mv[3];
    real   chain_sigma_mv[3];
    real   slicer_sigma_mv;
    real   coarse_lsb_mv[3];
    real   slicer_lsb_mv;
    real   slicer_offset_mv[6];

    // Drawn devices
    real chain_mv[3];
    real slicer_mv[6];

    // Photodiode kept dark whatever dark_req says
    bit always_dark;

    // Streams: index 0 of each history holds the next symbol, index 1 the one being decided
    real             victim[16];
    real             aggressor_current[32];
    logic [6:0]      prbs_state[4];
    real             mean_ua;
    longint unsigned random_state[3];
    longint unsigned symbols;

    // Results of eye()
    real eye_low;
    real eye_high;
    real eye_low_loose;
    real eye_high_loose;
    real eye_crosstalk;

    // Parsing scratch
    string line_text;
    int    word_first[32];
    int    word_last[32];
    int    word_count;
    bit    seen[27];
    real   values[16];
    int    value_count;

    // Start with the demux word known; every other variable starts at zero, so no
    // initial block here races with the testbench's first calls
    initial data = '0;

    function int pulse_at(int code, int level, int tap);
        return (code * 3 + level) * 16 + tap;
    endfunction

    function int aggressor_at(int level, int tap);
        return level * 16 + tap;
    endfunction

    function void fail(string text);
        $display("frontend: error: %s", text);
        $fatal(1, "frontend model stopped");
    endfunction

    // Seeded streams: 0 decision noise, 1 device draws, 2 the bench's own draws
    function void seed_stream(int stream, longint unsigned seed);
        random_state[stream] = seed * 64'h9e37_79b9_7f4a_7c15 + 64'h632b_e59b_d9b4_e019;
        if (random_state[stream] == 0) random_state[stream] = 64'h1;
    endfunction

    // Uniform on (0, 1) from xorshift64*, then Box-Muller
    function real uniform(int stream);
        longint unsigned state;
        longint unsigned scrambled;
        state     = random_state[stream];
        state     = state ^ (state >> 12);
        state     = state ^ (state << 25);
        state     = state ^ (state >> 27);
        random_state[stream] = state;
        scrambled = state * 64'h2545_f491_4f6c_dd1d;
        scrambled = scrambled >> 11;
        return ($itor(scrambled[52:32]) * 4294967296.0 + $itor(scrambled[31:16]) * 65536.0 +
                $itor(scrambled[15:0]) + 0.5) / 9007199254740992.0;
    endfunction

    function real gaussian(int stream);
        real u1;
        real u2;
        u1 = uniform(stream);
        u2 = uniform(stream);
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Split a line at blanks into words
    function void split(string line);
        int first;
        int i;
        byte c;
        line_text  = line;
        word_count = 0;
        first = -1;
        for (i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : 8'h20;
            if (c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
                if (first >= 0) begin
                    if (word_count == 32) fail($sformatf("%s: too many words on a line", file_name));
                    word_first[word_count] = first;
                    word_last[word_count]  = i - 1;
                    word_count++;

                    // Stop at a comment, whatever its length
                    if (word_count == 1 && line[first] == "#") return;
                end
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
    endfunction

    function string word(int index);
        string text;
        text = line_text;
        return text.substr(word_first[index], word_last[index]);
    endfunction

    function real number(string text, string name);
        int i;
        real value;
        bit  digit;
        digit = 1'b0;
        for (i = 0; i < text.len(); i++) begin
            byte c;
            c = text[i];
            if (c >= "0" && c <= "9") digit = 1'b1;
            else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) begin
                fail($sformatf("%s: '%s' of %s is not a number", file_name, text, name));
            end
        end
        if (!digit || $sscanf(text, "%f", value) != 1) begin
            fail($sformatf("%s: '%s' of %s is not a number", file_name, text, name));
        end
        return value;
    endfunction

    // Place of each parameter in seen[], -1 for an unknown name
    function int parameter_index(string name);
        int code;
        int level;
        if (name == "oma_ua") return 0;
        if (name == "mean_decay") return 1;
        if (name == "gain_ref") return 2;
        if (name == "taps") return 3;
        if (name == "aggressor_oma_ua") return 4;
        if (name == "noise_mv") return 5;
        if (name == "offset_mv") return 6;
        if (name == "chain_sigma_mv") return 7;
        if (name == "slicer_sigma_mv") return 8;
        if (name == "coarse_lsb_mv") return 9;
        if (name == "slicer_lsb_mv") return 10;
        if (name.len() == 11 && name.substr(0, 9) == "aggressor_") begin
            level = name[10] - "0";
            if (level >= 0 && level <= 2) return 11 + level;
        end
        if (name.len() == 9 && name.substr(0, 5) == "pulse_" && name[7] == "_") begin
            code  = name[6] - "0";
            level = name[8] - "0";
            if (code >= 0 && code <= 3 && level >= 0 && level <= 2) return 14 + 3 * code + level;
        end
        if (name == "slicer_offset_mv") return 26;
        return -1;
    endfunction

    function void expect_count(string name, int count);
        if (value_count != count) begin
            fail($sformatf("%s: %s has %0d values, not %0d", file_name, name, value_count, count));
        end
    endfunction

    // Read a parameter file; it can be read again mid-run to step the power
    function void load(string path);
        int    fd;
        int    index;
        int    i;
        int    j;
        string line;
        string name;
        file_name = path;
        for (i = 0; i < 27; i++) seen[i] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open %s", path));
        while ($fgets(line, fd) > 0) begin
            split(line);
            if (word_count > 0) begin
                name = word(0);
                if (name[0] != "#") begin
                    index = parameter_index(name);
                    if (index < 0) fail($sformatf("%s: unknown parameter %s", path, name));
                    if (seen[index]) fail($sformatf("%s: %s given twice", path, name));
                    if (word_count > 17) fail($sformatf("%s: %s has too many values", path, name));
                    seen[index] = 1'b1;
                    value_count = word_count - 1;
                    for (i = 1; i < word_count; i++) values[i - 1] = number(word(i), name);
                    if (index >= 11 && index < 26 && !seen[3]) fail($sformatf("%s: %s before taps", path, name));
                    if (index == 26) begin
                        expect_count(name, 6);
                        for (j = 0; j < 6; j++) slicer_offset_mv[j] = values[j];
                    end else if (index >= 14) begin
                        expect_count(name, taps);
                        for (j = 0; j < taps; j++) pulse[(index - 14) * 16 + j] = values[j];
                    end else if (index >= 11) begin
                        expect_count(name, taps);
                        for (j = 0; j < taps; j++) aggressor[(index - 11) * 16 + j] = values[j];
                    end else begin
                        case (index)
                            5: expect_count(name, 6);
                            6, 7, 9: expect_count(name, 3);
                            default: expect_count(name, 1);
                        endcase
                        case (index)
                            0: oma_ua = values[0];
                            1: mean_decay = values[0];
                            2: gain_ref = values[0];
                            3: begin
                                taps = $rtoi(values[0]);
                                if (taps < 2 || taps > 16 || $itor(taps) != values[0]) begin
                                    fail($sformatf("%s: taps must be a whole number from 2 to 16", path));
                                end
                            end
                            4: aggressor_oma_ua = values[0];
                            5: for (j = 0; j < 6; j++) noise_mv[j] = values[j];
                            6: for (j = 0; j < 3; j++) offset_mv[j] = values[j];
                            7: for (j = 0; j < 3; j++) chain_sigma_mv[j] = values[j];
                            8: slicer_sigma_mv = values[0];
                            9: for (j = 0; j < 3; j++) coarse_lsb_mv[j] = values[j];
                            default: slicer_lsb_mv = values[0];
                        endcase
                    end
                end
            end
        end
        $fclose(fd);

        // Every parameter once, with a sane value
        for (i = 0; i < 27; i++) begin
            if (!seen[i]) fail($sformatf("%s: parameter %0d of the list (oma_ua, mean_decay, gain_ref, taps, aggressor_oma_ua, noise_mv, offset_mv, chain_sigma_mv, slicer_sigma_mv, coarse_lsb_mv, slicer_lsb_mv, aggressor_0 to _2, pulse_0_0 to pulse_3_2, slicer_offset_mv) is missing", path, i));
        end
        if (oma_ua <= 0.0) fail($sformatf("%s: oma_ua must be positive", path));
        if (mean_decay <= 0.0 || mean_decay >= 1.0) fail($sformatf("%s: mean_decay must lie between 0 and 1", path));
        if (slicer_lsb_mv <= 0.0) fail($sformatf("%s: slicer_lsb_mv must be positive", path));
        for (i = 0; i < 3; i++) begin
            if (coarse_lsb_mv[i] <= 0.0) fail($sformatf("%s: coarse_lsb_mv must be positive", path));
        end
        for (i = 0; i < 6; i++) begin
            if (noise_mv[i] < 0.0) fail($sformatf("%s: noise_mv must not be negative", path));
        end
    endfunction

    // Draw chain and slicer offsets; seed 0 means nominal devices
    function void draw_devices(longint unsigned seed);
        int l;
        int n;
        seed_stream(1, seed);
        for (l = 0; l < 3; l++) chain_mv[l] = (seed == 0) ? 0.0 : chain_sigma_mv[l] * gaussian(1);
        for (n = 0; n < 6; n++) slicer_mv[n] = (seed == 0) ? 0.0 : slicer_sigma_mv * gaussian(1);
    endfunction

    // Next PRBS7 symbol of a stream as a Gray-mapped level
    function int next_level(int stream);
        int b;
        logic [6:0] state;
        logic [1:0] pair;
        state = prbs_state[stream];
        for (b = 1; b >= 0; b--) begin
            pair[b] = state[6] ^ state[5];
            state   = {state[5:0], pair[b]};
        end
        prbs_state[stream] = state;
        case (pair)
            2'b00: return 0;
            2'b01: return 1;
            2'b11: return 2;
            default: return 3;
        endcase
    endfunction

    function real level_current(int level, real oma);
        return $itor(level + 1) * oma / 3.0;
    endfunction

    // Start the streams with the mean settled at the lit value
    function void start(longint unsigned noise_seed);
        int j;
        prbs_state[0] = 7'h7f;
        prbs_state[1] = 7'h55;
        prbs_state[2] = 7'h1c;
        seed_stream(0, noise_seed);
        symbols = 0;
        for (j = 0; j < 16; j++) begin
            victim[j] = 0.0;
            aggressor_current[j] = 0.0;
            aggressor_current[16 + j] = 0.0;
        end
        for (j = 0; j < 16; j++) advance(always_dark);
        mean_ua = always_dark ? 0.0 : 5.0 * oma_ua / 6.0;
    endfunction

    function void advance(bit dark);
        int j;
        for (j = 15; j > 0; j--) begin
            victim[j] = victim[j - 1];
            aggressor_current[j] = aggressor_current[j - 1];
            aggressor_current[16 + j] = aggressor_current[16 + j - 1];
        end
        victim[0] = level_current(next_level(0), oma_ua);
        if (dark) victim[0] = 0.0;
        aggressor_current[0]  = level_current(next_level(1), aggressor_oma_ua);
        aggressor_current[16] = level_current(next_level(2), aggressor_oma_ua);
    endfunction

    // Threshold of slicer n at the slicer input
    // A positive systematic offset is a flip point above zero, so it raises the threshold.
    function real threshold_mv(int n, logic signed [6:0] trim, logic signed [6:0] tap);
        int level;
        level = n % 3;
        return offset_mv[level] + chain_mv[level] + slicer_mv[n] + slicer_offset_mv[n] +
               $itor(tap) * coarse_lsb_mv[level] + $itor(trim) * slicer_lsb_mv;
    endfunction

    // One demux word: eight symbols, even places on phase 0
    function logic [15:0] next_word(bit dark_in, logic [41:0] trim_codes, logic [20:0] tap_codes, logic [1:0] code);
        int j;
        int level;
        int t;
        logic [15:0] decided;
        logic [2:0]  decision;
        bit  dark;
        int  n;
        real v;
        real aggressor_mean;
        dark = dark_in || always_dark;
        aggressor_mean = 5.0 * aggressor_oma_ua / 6.0;
        for (j = 0; j < 8; j++) begin
            advance(dark);
            mean_ua = mean_decay * mean_ua + (1.0 - mean_decay) * victim[1];
            for (level = 0; level < 3; level++) begin
                n = 3 * (j % 2) + level;
                v = -gain_ref * mean_ua;
                for (t = 0; t < taps; t++) begin
                    v = v + pulse[pulse_at(code, level, t)] * victim[t];
                    v = v + aggressor[aggressor_at(level, t)] *
                            (aggressor_current[t] + aggressor_current[16 + t] - 2.0 * aggressor_mean);
                end
                v = v - threshold_mv(n, trim_codes[7 * n +: 7], tap_codes[7 * level +: 7]);
                v = v + noise_mv[n] * gaussian(0);
                decision[level] = v > 0.0;
            end
            decided[15 - 2 * j] = decision[1];
            decided[14 - 2 * j] = decision[0] ^ decision[2];
            symbols++;
        end
        return decided;
    endfunction

    // Deterministic eye of level L at CTLE code C over one PRBS7 period, mean ripple included.
    // The loose edges are the rank-th extreme of each side, where a count with that many
    // symbols on the wrong side still meets its tolerance.
    function void eye(int ctle_code, int level, int rank);
        int i;
        int t;
        int r;
        int  sequence_level[127];
        real current[127];
        real lower[127];
        real upper[127];
        int  lower_count;
        int  upper_count;
        real mean;
        real v;
        real swap;
        prbs_state[3] = 7'h7f;
        for (i = 0; i < 127; i++) begin
            sequence_level[i] = next_level(3);
            current[i] = level_current(sequence_level[i], oma_ua);
        end
        mean = 5.0 * oma_ua / 6.0;
        for (i = 0; i < 127 * 40; i++) mean = mean_decay * mean + (1.0 - mean_decay) * current[i % 127];
        lower_count = 0;
        upper_count = 0;
        for (i = 0; i < 127; i++) begin
            mean = mean_decay * mean + (1.0 - mean_decay) * current[i];
            v = -gain_ref * mean;
            for (t = 0; t < taps; t++) v = v + pulse[pulse_at(ctle_code, level, t)] * current[(i + 1 - t + 127) % 127];
            if (sequence_level[i] <= level) begin
                lower[lower_count] = v;
                lower_count++;
            end else begin
                upper[upper_count] = v;
                upper_count++;
            end
        end

        // Bring the rank highest of the lower side and lowest of the upper side to the front
        for (r = 0; r < rank; r++) begin
            for (i = r + 1; i < lower_count; i++) begin
                if (lower[i] > lower[r]) begin
                    swap = lower[r];
                    lower[r] = lower[i];
                    lower[i] = swap;
                end
            end
            for (i = r + 1; i < upper_count; i++) begin
                if (upper[i] < upper[r]) begin
                    swap = upper[r];
                    upper[r] = upper[i];
                    upper[i] = swap;
                end
            end
        end
        eye_low        = lower[0];
        eye_high       = upper[0];
        eye_low_loose  = lower[rank - 1];
        eye_high_loose = upper[rank - 1];
        eye_crosstalk  = 0.0;
        for (t = 0; t < taps; t++) begin
            eye_crosstalk = eye_crosstalk + 2.0 * (aggressor[aggressor_at(level, t)] < 0.0 ?
                            -aggressor[aggressor_at(level, t)] : aggressor[aggressor_at(level, t)]) *
                            aggressor_oma_ua / 2.0;
        end
    endfunction

    // Drive the demux word near the falling edge, as the lane does
    always @(negedge clk250) begin
        if (running) data <= next_word(dark_req, trims, taps_in, ctle);
    end

endmodule
