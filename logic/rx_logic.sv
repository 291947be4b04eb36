// Receive lane logic

module rx_logic (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [4:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic [31:0] word,
    output logic        word_clk,
    output logic        word_strobe,
    output logic        dark_req,
    output logic [6:0]  trim0,
    output logic [6:0]  trim1,
    output logic [6:0]  trim2,
    output logic [6:0]  trim3,
    output logic [6:0]  trim4,
    output logic [6:0]  trim5,
    output logic [6:0]  tap0,
    output logic [6:0]  tap1,
    output logic [6:0]  tap2,
    output logic [1:0]  ctle
);

    logic            rst_sync_n;
    logic            train_start;
    logic            train_request;
    logic            scan_start;
    logic            prbs_enable;
    logic            counter_clear;
    logic [7:0]      window;
    logic [15:0]     settle;
    logic [7:0]      timeout_dark;
    logic [7:0]      timeout_ctle;
    logic [7:0]      timeout_light;
    logic [9:0]      manual_write;
    logic [6:0]      manual_value;
    logic            busy;
    logic            done;
    logic            timed_out;
    logic [1:0]      timeout_loop;
    logic            failed;
    logic            no_signal;
    logic [5:0]      slicer_range;
    logic [2:0]      tap_range;
    logic [5:0]      sweep_end;
    logic [2:0]      coarse_centred;
    logic            prbs_locked;
    logic            word_error;
    logic            scanning;
    logic            scan_done;
    logic [5:0]      scan_select;
    logic [6:0]      scan_code;
    logic [5:0][15:0] margin;
    logic [5:0][6:0] trained_trim;
    logic [31:0]     errors;
    logic [31:0]     bits;
    logic [2:0][6:0] tap;
    logic [5:0][6:0] trim;
    logic [8:0]      code_nonnegative;
    logic [31:0]     word_next;
    logic            word_load;

    rx_reset_sync reset_sync (
        .clk        (clk250),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    rx_word_pack word_pack (
        .clk         (clk250),
        .rst_n       (rst_sync_n),
        .data        (data),
        .word        (word),
        .word_clk    (word_clk),
        .word_strobe (word_strobe),
        .word_next   (word_next),
        .word_load   (word_load)
    );

    rx_prbs7_checker prbs_checker (
        .clk          (clk250),
        .rst_n        (rst_sync_n),
        .enable       (prbs_enable),
        .count_enable (!busy && !scanning),
        .clear        (counter_clear),
        .word_strobe  (word_strobe),
        .word         (word),
        .word_next    (word_next),
        .word_load    (word_load),
        .locked       (prbs_locked),
        .word_error   (word_error),
        .errors       (errors),
        .bits         (bits)
    );

    rx_trainer trainer (
        .clk           (clk250),
        .rst_n         (rst_sync_n),
        .word_strobe   (word_strobe),
        .word_next     (word_next),
        .word_load     (word_load),
        .start         (train_request),
        .window        (window),
        .settle        (settle),
        .timeout_dark  (timeout_dark),
        .timeout_ctle  (timeout_ctle),
        .timeout_light (timeout_light),
        .manual_write  (manual_write & {10{!scanning}}),
        .manual_value  (manual_value),
        .scan_select   (scan_select),
        .scan_code     (scan_code),
        .busy          (busy),
        .done          (done),
        .timed_out     (timed_out),
        .timeout_loop  (timeout_loop),
        .failed        (failed),
        .no_signal     (no_signal),
        .slicer_range  (slicer_range),
        .tap_range     (tap_range),
        .sweep_end     (sweep_end),
        .coarse_centred (coarse_centred),
        .dark_req      (dark_req),
        .ctle          (ctle),
        .tap           (tap),
        .trim          (trim),
        .trained_trim  (trained_trim),
        .code_nonnegative (code_nonnegative)
    );

    // Train only while no scan runs; a training that starts clears the last scan
    assign train_request = train_start && !scanning;

    rx_margin_scan margin_scan (
        .clk         (clk250),
        .rst_n       (rst_sync_n),
        .start       (scan_start),
        .training    (busy),
        .clear       (train_request && !busy),
        .word_strobe (word_strobe),
        .word_error  (word_error),
        .window      (window),
        .trained     (trained_trim),
        .scanning    (scanning),
        .done        (scan_done),
        .select      (scan_select),
        .code        (scan_code),
        .margin      (margin)
    );

    rx_registers registers (
        .clk           (clk250),
        .rst_n         (rst_sync_n),
        .address       (address),
        .write_data    (write_data),
        .write         (write),
        .read_data     (read_data),
        .train_start   (train_start),
        .scan_start    (scan_start),
        .prbs_enable   (prbs_enable),
        .counter_clear (counter_clear),
        .window        (window),
        .settle        (settle),
        .timeout_dark  (timeout_dark),
        .timeout_ctle  (timeout_ctle),
        .timeout_light (timeout_light),
        .manual_write  (manual_write),
        .manual_value  (manual_value),
        .busy          (busy),
        .done          (done),
        .timed_out     (timed_out),
        .timeout_loop  (timeout_loop),
        .failed        (failed),
        .no_signal     (no_signal),
        .slicer_range  (slicer_range),
        .tap_range     (tap_range),
        .sweep_end     (sweep_end),
        .coarse_centred (coarse_centred),
        .prbs_locked   (prbs_locked),
        .scanning      (scanning),
        .scan_done     (scan_done),
        .margin        (margin),
        .ctle          (ctle),
        .tap           (tap),
        .trim          (trim),
        .code_nonnegative (code_nonnegative),
        .errors        (errors),
        .bits          (bits)
    );

    assign {tap2, tap1, tap0} = tap;
    assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

endmodule
