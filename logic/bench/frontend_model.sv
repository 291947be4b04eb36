// Sampled front-end model of the lane

class frontend_model;

    localparam int MaxTaps = 16;
    localparam int Aggressors = 2;
    localparam real Pi = 3.14159265358979323846;

    // File parameters
    string file_name;
    real   oma_ua;
    real   mean_decay;
    real   gain_ref;
    int    taps;
    real   pulse[4][3][MaxTaps];
    real   aggressor[3][MaxTaps];
    real   aggressor_oma_ua;
    real   noise_mv[6];
    real   offset_mv[3];
    real   chain_sigma_mv[3];
    real   slicer_sigma_mv;
    real   coarse_lsb_mv[3];
    real   slicer_lsb_mv;

    // Drawn devices
    real chain_mv[3];
    real slicer_mv[6];

    // Photodiode kept dark whatever dark_req says
    bit always_dark;

    // Stream state: index 0 holds the next symbol, index 1 the one being decided
    real             victim[MaxTaps];
    real             aggressor_current[Aggressors][MaxTaps];
    logic [6:0]      victim_state;
    logic [6:0]      aggressor_state[Aggressors];
    real             mean_ua;
    longint unsigned noise_state;
    longint unsigned symbols;

    function new();
        file_name   = "";
        always_dark = 1'b0;
        taps        = 0;
        foreach (chain_mv[l]) chain_mv[l] = 0.0;
        foreach (slicer_mv[n]) slicer_mv[n] = 0.0;
    endfunction

    function void fail(string text);
        $display("frontend: error: %s", text);
        $fatal(1, "frontend model stopped");
    endfunction

    // Seeded uniform and Gaussian draws (xorshift64*, Box-Muller)
    static function real uniform(inout longint unsigned state);
        longint unsigned scrambled;
        state     = state ^ (state >> 12);
        state     = state ^ (state << 25);
        state     = state ^ (state >> 27);
        scrambled = state * 64'h2545_f491_4f6c_dd1d;
        return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    static function real gaussian(inout longint unsigned state);
        real u1;
        real u2;
        u1 = uniform(state);
        u2 = uniform(state);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * Pi * u2);
    endfunction

    static function longint unsigned seed_state(longint unsigned seed);
        longint unsigned state;
        state = seed * 64'h9e37_79b9_7f4a_7c15 + 64'h632b_e59b_d9b4_e019;
        if (state == 0) state = 64'h1;
        return state;
    endfunction

    // Split a line at blanks
    static function void split(string line, ref string words[$]);
        int first;
        words.delete();
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            byte c;
            c = (i < line.len()) ? line.getc(i) : 8'h20;
            if (c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
                if (first >= 0) words.push_back(line.substr(first, i - 1));
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
    endfunction

    function real number(string word, string name);
        real value;
        bit  digit;
        digit = 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            byte c;
            c = word.getc(i);
            if (c >= "0" && c <= "9") digit = 1'b1;
            else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) begin
                fail($sformatf("%s: '%s' of %s is not a number", file_name, word, name));
            end
        end
        if (!digit || $sscanf(word, "%f", value) != 1) begin
            fail($sformatf("%s: '%s' of %s is not a number", file_name, word, name));
        end
        return value;
    endfunction

    // Read a parameter file; it can be read again mid-run to step the power
    function void load(string path);
        int    fd;
        string line;
        string words[$];
        bit    seen[string];
        string required[$];
        real   values[$];
        file_name = path;
        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open %s", path));
        while ($fgets(line, fd) > 0) begin
            string name;
            split(line, words);
            if (words.size() == 0 || words[0].getc(0) == "#") continue;
            name = words[0];
            if (seen.exists(name)) fail($sformatf("%s: %s given twice", path, name));
            seen[name] = 1'b1;
            values.delete();
            for (int i = 1; i < words.size(); i++) values.push_back(number(words[i], name));
            if (name.len() == 9 && name.substr(0, 5) == "pulse_") begin
                int code;
                int level;
                code  = name.getc(6) - "0";
                level = name.getc(8) - "0";
                if (code < 0 || code > 3 || level < 0 || level > 2 || name.getc(7) != "_") begin
                    fail($sformatf("%s: unknown parameter %s", path, name));
                end
                if (taps == 0 || !seen.exists("taps")) fail($sformatf("%s: %s before taps", path, name));
                if (values.size() != taps) fail($sformatf("%s: %s has %0d values, not %0d", path, name, values.size(), taps));
                foreach (values[j]) pulse[code][level][j] = values[j];
            end else if (name.len() == 11 && name.substr(0, 9) == "aggressor_") begin
                int level;
                level = name.getc(10) - "0";
                if (level < 0 || level > 2) fail($sformatf("%s: unknown parameter %s", path, name));
                if (!seen.exists("taps")) fail($sformatf("%s: %s before taps", path, name));
                if (values.size() != taps) fail($sformatf("%s: %s has %0d values, not %0d", path, name, values.size(), taps));
                foreach (values[j]) aggressor[level][j] = values[j];
            end else begin
                int expected;
                case (name)
                    "noise_mv": expected = 6;
                    "offset_mv", "chain_sigma_mv", "coarse_lsb_mv": expected = 3;
                    "oma_ua", "mean_decay", "gain_ref", "taps", "aggressor_oma_ua",
                    "slicer_sigma_mv", "slicer_lsb_mv": expected = 1;
                    default: fail($sformatf("%s: unknown parameter %s", path, name));
                endcase
                if (values.size() != expected) fail($sformatf("%s: %s has %0d values, not %0d", path, name, values.size(), expected));
                case (name)
                    "oma_ua": oma_ua = values[0];
                    "mean_decay": mean_decay = values[0];
                    "gain_ref": gain_ref = values[0];
                    "taps": begin
                        if (values[0] < 2 || values[0] > MaxTaps || values[0] != real'(int'(values[0]))) begin
                            fail($sformatf("%s: taps must be a whole number from 2 to %0d", path, MaxTaps));
                        end
                        taps = int'(values[0]);
                    end
                    "aggressor_oma_ua": aggressor_oma_ua = values[0];
                    "noise_mv": foreach (values[j]) noise_mv[j] = values[j];
                    "offset_mv": foreach (values[j]) offset_mv[j] = values[j];
                    "chain_sigma_mv": foreach (values[j]) chain_sigma_mv[j] = values[j];
                    "slicer_sigma_mv": slicer_sigma_mv = values[0];
                    "coarse_lsb_mv": foreach (values[j]) coarse_lsb_mv[j] = values[j];
                    "slicer_lsb_mv": slicer_lsb_mv = values[0];
                    default: ;
                endcase
            end
        end
        $fclose(fd);

        // Every parameter once, with a sane value
        required = '{"oma_ua", "mean_decay", "gain_ref", "taps", "aggressor_oma_ua", "noise_mv",
                     "offset_mv", "chain_sigma_mv", "slicer_sigma_mv", "coarse_lsb_mv", "slicer_lsb_mv",
                     "aggressor_0", "aggressor_1", "aggressor_2"};
        for (int c = 0; c < 4; c++) begin
            for (int l = 0; l < 3; l++) required.push_back($sformatf("pulse_%0d_%0d", c, l));
        end
        foreach (required[i]) begin
            if (!seen.exists(required[i])) fail($sformatf("%s: %s is missing", path, required[i]));
        end
        if (oma_ua <= 0.0) fail($sformatf("%s: oma_ua must be positive", path));
        if (mean_decay <= 0.0 || mean_decay >= 1.0) fail($sformatf("%s: mean_decay must lie between 0 and 1", path));
        if (slicer_lsb_mv <= 0.0) fail($sformatf("%s: slicer_lsb_mv must be positive", path));
        foreach (coarse_lsb_mv[l]) begin
            if (coarse_lsb_mv[l] <= 0.0) fail($sformatf("%s: coarse_lsb_mv must be positive", path));
        end
        foreach (noise_mv[n]) begin
            if (noise_mv[n] < 0.0) fail($sformatf("%s: noise_mv must not be negative", path));
        end
    endfunction

    // Draw chain and slicer offsets; seed 0 means nominal devices
    function void draw_devices(longint unsigned seed);
        longint unsigned state;
        state = seed_state(seed);
        foreach (chain_mv[l]) chain_mv[l] = (seed == 0) ? 0.0 : chain_sigma_mv[l] * gaussian(state);
        foreach (slicer_mv[n]) slicer_mv[n] = (seed == 0) ? 0.0 : slicer_sigma_mv * gaussian(state);
    endfunction

    // PRBS7 symbol as a current, Gray mapped
    static function int next_level(inout logic [6:0] state);
        logic [1:0] pair;
        for (int b = 1; b >= 0; b--) begin
            pair[b] = state[6] ^ state[5];
            state   = {state[5:0], pair[b]};
        end
        case (pair)
            2'b00: return 0;
            2'b01: return 1;
            2'b11: return 2;
            default: return 3;
        endcase
    endfunction

    static function real level_current(int level, real oma);
        return real'(level + 1) * oma / 3.0;
    endfunction

    // Start the stream with the mean settled at the lit value
    function void start(longint unsigned noise_seed);
        victim_state = 7'h7f;
        aggressor_state[0] = 7'h55;
        aggressor_state[1] = 7'h1c;
        noise_state = seed_state(noise_seed);
        symbols = 0;
        for (int j = 0; j < MaxTaps; j++) begin
            victim[j] = 0.0;
            for (int a = 0; a < Aggressors; a++) aggressor_current[a][j] = 0.0;
        end
        for (int j = 0; j < MaxTaps; j++) advance(always_dark);
        mean_ua = always_dark ? 0.0 : 5.0 * oma_ua / 6.0;
    endfunction

    function void advance(bit dark);
        for (int j = MaxTaps - 1; j > 0; j--) begin
            victim[j] = victim[j - 1];
            for (int a = 0; a < Aggressors; a++) aggressor_current[a][j] = aggressor_current[a][j - 1];
        end
        victim[0] = level_current(next_level(victim_state), oma_ua);
        if (dark) victim[0] = 0.0;
        for (int a = 0; a < Aggressors; a++) begin
            aggressor_current[a][0] = level_current(next_level(aggressor_state[a]), aggressor_oma_ua);
        end
    endfunction

    // Threshold of slicer n at the slicer input
    function real threshold_mv(int n, logic signed [6:0] trim, logic signed [5:0] tap);
        int level;
        level = n % 3;
        return offset_mv[level] + chain_mv[level] + slicer_mv[n] +
               real'(tap) * coarse_lsb_mv[level] + real'(trim) * slicer_lsb_mv;
    endfunction

    // One demux word: eight symbols, even places on phase 0
    function logic [15:0] next_word(bit dark_req, logic [5:0][6:0] trim, logic [2:0][5:0] tap, logic [1:0] ctle);
        logic [15:0] data;
        bit dark;
        dark = dark_req || always_dark;
        for (int j = 0; j < 8; j++) begin
            logic [2:0] decision;
            int phase;
            advance(dark);
            mean_ua = mean_decay * mean_ua + (1.0 - mean_decay) * victim[1];
            phase = j % 2;
            for (int level = 0; level < 3; level++) begin
                int  n;
                real v;
                n = 3 * phase + level;
                v = -gain_ref * mean_ua;
                for (int t = 0; t < taps; t++) begin
                    v += pulse[ctle][level][t] * victim[t];
                    for (int a = 0; a < Aggressors; a++) begin
                        v += aggressor[level][t] * (aggressor_current[a][t] - 5.0 * aggressor_oma_ua / 6.0);
                    end
                end
                v -= threshold_mv(n, trim[n], tap[level]);
                v += noise_mv[n] * gaussian(noise_state);
                decision[level] = v > 0.0;
            end
            data[15 - 2 * j] = decision[1];
            data[14 - 2 * j] = decision[0] ^ decision[2];
            symbols++;
        end
        return data;
    endfunction

    // Deterministic eye of level L at CTLE code C over one PRBS7 period, mean ripple included.
    // The loose edges are the rank-th extreme of each side, where a count with that many
    // symbols on the wrong side still meets its tolerance.
    function void eye(int ctle_code, int level, output real low_edge, output real high_edge, output real crosstalk,
                      input int rank = 1, output real low_loose, output real high_loose);
        logic [6:0] state;
        int  sequence_level[127];
        real current[127];
        real lower[$];
        real upper[$];
        real mean;
        real v;
        state = 7'h7f;
        for (int i = 0; i < 127; i++) begin
            sequence_level[i] = next_level(state);
            current[i] = level_current(sequence_level[i], oma_ua);
        end
        mean = 5.0 * oma_ua / 6.0;
        for (int i = 0; i < 127 * 40; i++) mean = mean_decay * mean + (1.0 - mean_decay) * current[i % 127];
        for (int i = 0; i < 127; i++) begin
            mean = mean_decay * mean + (1.0 - mean_decay) * current[i];
            v = -gain_ref * mean;
            for (int t = 0; t < taps; t++) v += pulse[ctle_code][level][t] * current[(i + 1 - t + 127) % 127];
            if (sequence_level[i] <= level) lower.push_back(v);
            else upper.push_back(v);
        end
        lower.rsort();
        upper.sort();
        low_edge   = lower[0];
        high_edge  = upper[0];
        low_loose  = lower[rank - 1];
        high_loose = upper[rank - 1];
        crosstalk = 0.0;
        for (int t = 0; t < taps; t++) begin
            crosstalk += real'(Aggressors) * (aggressor[level][t] < 0.0 ? -aggressor[level][t] : aggressor[level][t]) *
                         aggressor_oma_ua / 2.0;
        end
    endfunction

endclass
