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
    output logic [5:0]  tap0,
    output logic [5:0]  tap1,
    output logic [5:0]  tap2,
    output logic [1:0]  ctle
);

    logic            rst_sync_n;
    logic            train_start;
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
    logic            no_signal;
    logic [5:0]      slicer_range;
    logic [2:0]      tap_range;
    logic [5:0]      sweep_end;
    logic [2:0]      coarse_centred;
    logic            prbs_locked;
    logic [31:0]     errors;
    logic [31:0]     bits;
    logic [2:0][5:0] tap;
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
        .count_enable (!busy),
        .clear        (counter_clear),
        .word_strobe  (word_strobe),
        .word         (word),
        .word_next    (word_next),
        .word_load    (word_load),
        .locked       (prbs_locked),
        .errors       (errors),
        .bits         (bits)
    );

    rx_trainer trainer (
        .clk           (clk250),
        .rst_n         (rst_sync_n),
        .word_strobe   (word_strobe),
        .word_next     (word_next),
        .word_load     (word_load),
        .start         (train_start),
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
        .no_signal     (no_signal),
        .slicer_range  (slicer_range),
        .tap_range     (tap_range),
        .sweep_end     (sweep_end),
        .coarse_centred (coarse_centred),
        .dark_req      (dark_req),
        .ctle          (ctle),
        .tap           (tap),
        .trim          (trim),
        .code_nonnegative (code_nonnegative)
    );

    rx_registers registers (
        .clk           (clk250),
        .rst_n         (rst_sync_n),
        .address       (address),
        .write_data    (write_data),
        .write         (write),
        .read_data     (read_data),
        .train_start   (train_start),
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
        .no_signal     (no_signal),
        .slicer_range  (slicer_range),
        .tap_range     (tap_range),
        .sweep_end     (sweep_end),
        .coarse_centred (coarse_centred),
        .prbs_locked   (prbs_locked),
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
