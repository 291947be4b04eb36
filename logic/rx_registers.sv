// Register block

module rx_registers (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [4:0]       address,
    input  logic [31:0]      write_data,
    input  logic             write,
    output logic [31:0]      read_data,
    output logic             train_start,
    output logic             scan_start,
    output logic             prbs_enable,
    output logic             counter_clear,
    output logic [7:0]       window,
    output logic [15:0]      settle,
    output logic [7:0]       timeout_dark,
    output logic [7:0]       timeout_ctle,
    output logic [7:0]       timeout_light,
    output logic [9:0]       manual_write,
    output logic [6:0]       manual_value,
    input  logic             busy,
    input  logic             done,
    input  logic             timed_out,
    input  logic [1:0]       timeout_loop,
    input  logic             failed,
    input  logic             no_signal,
    input  logic [5:0]       slicer_range,
    input  logic [2:0]       tap_range,
    input  logic [5:0]       sweep_end,
    input  logic [2:0]       coarse_centred,
    input  logic             prbs_locked,
    input  logic             scanning,
    input  logic             scan_done,
    input  logic [5:0][15:0] margin,
    input  logic [1:0]       ctle,
    input  logic [2:0][6:0]  tap,
    input  logic [5:0][6:0]  trim,
    input  logic [8:0]       code_nonnegative,
    input  logic [31:0]      errors,
    input  logic [31:0]      bits
);

    localparam logic [4:0] AddressCtrl = 5'd0;
    localparam logic [4:0] AddressCtle = 5'd1;
    localparam logic [4:0] AddressStatus = 5'd2;
    localparam logic [4:0] AddressTimeout = 5'd3;
    localparam logic [4:0] AddressWindow = 5'd4;
    localparam logic [4:0] AddressSettle = 5'd5;
    localparam logic [4:0] AddressTap0 = 5'd6;
    localparam logic [4:0] AddressTrim0 = 5'd9;
    localparam logic [4:0] AddressErrors = 5'd15;
    localparam logic [4:0] AddressBits = 5'd16;

    logic        manual;
    logic        margin_view;
    logic        start_after_reset;
    logic [7:0]  window_field;
    logic [23:0] timeout_field;

    // Control and settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_after_reset <= 1'b1;
            prbs_enable       <= 1'b1;
            manual            <= 1'b0;
            margin_view       <= 1'b0;
            window_field      <= 8'd16;
            settle            <= 16'd512;
            timeout_field     <= {8'd79, 8'd47, 8'd16};
        end else begin
            start_after_reset <= 1'b0;
            if (write) begin
                case (address)
                    AddressCtrl: begin
                        prbs_enable <= write_data[2];
                        manual      <= write_data[3];
                        margin_view <= write_data[4];
                    end
                    AddressTimeout: timeout_field <= write_data[23:0];
                    AddressWindow: window_field <= write_data[7:0];
                    AddressSettle: settle <= write_data[15:0];
                    default: ;
                endcase
            end
        end
    end

    // Train once after reset, and on request
    assign train_start   = start_after_reset || (write && address == AddressCtrl && write_data[0]);
    assign scan_start    = write && address == AddressCtrl && write_data[1];
    assign counter_clear = write && (address == AddressErrors || address == AddressBits);

    // Windows shorter than four words would leave no tolerance
    assign window        = (window_field < 8'd4) ? 8'd4 : window_field;
    assign timeout_dark  = timeout_field[7:0];
    assign timeout_ctle  = timeout_field[15:8];
    assign timeout_light = timeout_field[23:16];

    // Code writes in manual mode, one line for each of TRIM0 to TRIM5, TAP0
    // to TAP2 and CTLE
    always_comb begin
        manual_write = '0;
        manual_value = write_data[6:0];
        if (write && manual) begin
            for (int n = 0; n < 6; n++) begin
                manual_write[n] = address == AddressTrim0 + 5'(n);
            end
            for (int l = 0; l < 3; l++) begin
                manual_write[6 + l] = address == AddressTap0 + 5'(l);
            end
            manual_write[9] = address == AddressCtle;
        end
    end

    // Read back, each register picked by its own decoded line and the word
    // registered, so that the path from the address ends at a flop and not
    // at the port behind the bus's output delay. The upper half of each
    // code's sign extension comes from the trainer's inverted copy of the
    // sign, because synthesis merges one selected sign for all 26 upper bits
    // otherwise. MARGIN0 to MARGIN5 share the addresses of TRIM0 to TRIM5
    // under the margin view bit, which selects on the register side of the
    // path.
    logic [16:0]       pick;
    logic [16:0][31:0] value;

    always_comb begin
        pick = '0;
        if (address <= AddressBits) begin
            pick[address] = 1'b1;
        end
    end

    always_comb begin
        value     = '0;
        value[AddressCtrl]    = {27'd0, margin_view, manual, prbs_enable, 2'b00};
        value[AddressCtle]    = {30'd0, ctle};
        value[AddressStatus]  = {1'b0, coarse_centred, 1'b0, tap_range, 2'd0, sweep_end, scanning, failed, slicer_range,
                                 prbs_locked, scan_done, no_signal, timeout_loop, timed_out, busy, done};
        value[AddressTimeout] = {8'd0, timeout_field};
        value[AddressWindow]  = {24'd0, window_field};
        value[AddressSettle]  = {16'd0, settle};
        for (int l = 0; l < 3; l++) begin
            value[int'(AddressTap0) + l] = {{16{!code_nonnegative[l]}}, 16'($signed(tap[l]))};
        end
        for (int n = 0; n < 6; n++) begin
            if (margin_view) begin
                value[int'(AddressTrim0) + n] = {16'd0, margin[n]};
            end else begin
                value[int'(AddressTrim0) + n] = {{16{!code_nonnegative[3 + n]}}, 16'($signed(trim[n]))};
            end
        end
        value[AddressErrors]  = errors;
        value[AddressBits]    = bits;
    end

    logic [31:0] selected;

    always_comb begin
        selected = '0;
        for (int r = 0; r < 17; r++) begin
            selected = selected | (value[r] & {32{pick[r]}});
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            read_data <= selected;
        end
    end

endmodule
