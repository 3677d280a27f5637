// Trim sequencer of hoofold.
//
// While TRIM_EN is high the sequencer selects tap pair k + 1 for each trimmed preamp Pk in
// turn and searches its 4-bit DAC code from 8, keeping the lowest code that puts the
// crossing at or above the tap, or stopping at 0 or 15 with a saturation flag. Every
// register runs on the falling edge of CLK. A code put on at the falling edge t is ignored
// on the sample at t + 2 ns, which is still settling, and judged on the sample at t + 6 ns,
// whose FINE is registered at t + 12 ns, where the next code goes on, so each code takes
// three clocks. The first code of each preamp comes with a new tap pair, which the
// calibration path takes a few samples to reach, so it waits TAP_SETTLE_CLOCKS more. After
// P7 the frame is shifted out on TRIM_SO and TRIM_DONE rises. With TRIM_EN low the tester's
// TRIM drives the DACs and the sequencer waits in reset.
//
// TRIM_SO changes on the falling edge of CLK, so a tester samples it on the rising edge half
// a period later.

module trim_seq (
    input  logic        clk,
    input  logic        trim_en,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] fine,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [31:0] trim,
    output logic [31:0] dac_code,
    output logic        cal_en,
    output logic [2:0]  cal_sel,
    output logic        trim_so,
    output logic        trim_done
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] SHIFT  = 2'd2;
    localparam logic [1:0] DONE   = 2'd3;

    // At cold each sample leaves about a ninth of a new tap pair's step on the hold nodes,
    // so two more clocks pass before the first code of a preamp is judged.
    localparam int TAP_SETTLE_CLOCKS = 2;

    // Reset release
    // TRIM_EN clears the sequencer at once and is let go two falling edges later, so that
    // no register leaves reset close to an edge.
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge trim_en) begin
        if (!trim_en) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // Search state
    logic [1:0]  state;
    logic [2:0]  preamp;
    logic [1:0]  code_age;
    logic [1:0]  tap_wait;
    logic        stepping;
    logic        down;
    logic [31:0] codes;
    logic [7:0]  flags;
    logic [5:0]  bit_index;

    // Decision of the selected preamp
    // Pk is read at comparator 8(k mod 4). P0 to P3 cross it rising, so the crossing is at
    // or above the tap when that bit is 0. P4 to P7 cross it falling and the sense flips.
    logic [3:0] observed;
    logic       above;
    logic       going_down;
    logic [3:0] code;
    logic [40:0] frame;

    assign observed   = {fine[24], fine[16], fine[8], fine[0]};
    assign above      = (observed[preamp[1:0]] == preamp[2]);
    assign going_down = stepping ? down : above;
    assign code       = codes[{preamp, 2'b00} +: 4];
    assign frame      = {flags, codes, 1'b1};

    // Search step
    // Going down, the first code that is not above is stepped back up by one and kept.
    // Going up, the first code that is above is kept. Codes 0 and 15 stop with the flag.
    // Both outcomes are worked out from the state and registered on the two edges before
    // the judging edge, so that FINE, which arrives only 2 ns before that edge at slow,
    // drives nothing but the final selection.
    logic       stop_if_above, stop_if_below;
    logic       saturated_if_above, saturated_if_below;
    logic [3:0] code_if_above, code_if_below;

    always_comb begin
        code_if_above      = code;
        stop_if_above      = 1'b1;
        saturated_if_above = 1'b0;
        if (!(stepping && !down)) begin
            if (code == 4'd0) saturated_if_above = 1'b1;
            else begin
                code_if_above = code - 4'd1;
                stop_if_above = 1'b0;
            end
        end

        code_if_below      = code;
        stop_if_below      = 1'b1;
        saturated_if_below = 1'b0;
        if (stepping && down) begin
            code_if_below = code + 4'd1;
        end else begin
            if (code == 4'd15) saturated_if_below = 1'b1;
            else begin
                code_if_below = code + 4'd1;
                stop_if_below = 1'b0;
            end
        end
    end

    logic [5:0] if_above_q, if_below_q;
    logic       stop;
    logic       saturated;
    logic [3:0] next_code;

    assign {stop, saturated, next_code} = above ? if_above_q : if_below_q;

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            state      <= IDLE;
            preamp     <= 3'd0;
            code_age   <= 2'd0;
            tap_wait   <= 2'(TAP_SETTLE_CLOCKS);
            stepping   <= 1'b0;
            down       <= 1'b0;
            if_above_q <= 6'd0;
            if_below_q <= 6'd0;
            codes      <= {8{4'd8}};
            flags      <= 8'd0;
            bit_index  <= 6'd0;
            cal_en     <= 1'b0;
            trim_so    <= 1'b0;
            trim_done  <= 1'b0;
        end else begin
            case (state)
                // P0's select and code 8 go on at this edge
                IDLE: begin
                    state  <= SEARCH;
                    cal_en <= 1'b1;
                end

                // FINE at the first edge after a change belongs to a sample taken before
                // it, and at the second edge to the settling sample, so both are ignored.
                // After a change of tap pair the edges of the tap's settling come first.
                SEARCH: begin
                    if (tap_wait != 2'd0) begin
                        tap_wait <= tap_wait - 2'd1;
                    end else if (code_age != 2'd2) begin
                        code_age   <= code_age + 2'd1;
                        if_above_q <= {stop_if_above, saturated_if_above, code_if_above};
                        if_below_q <= {stop_if_below, saturated_if_below, code_if_below};
                    end else begin
                        codes[{preamp, 2'b00} +: 4] <= next_code;
                        flags[preamp] <= saturated;
                        code_age <= 2'd0;
                        stepping <= !stop;
                        down     <= going_down;

                        // Next preamp, or the frame after P7
                        if (stop) begin
                            if (preamp == 3'd7) begin
                                state     <= SHIFT;
                                cal_en    <= 1'b0;
                                bit_index <= 6'd0;
                            end else begin
                                preamp   <= preamp + 3'd1;
                                tap_wait <= 2'(TAP_SETTLE_CLOCKS);
                            end
                        end
                    end
                end

                SHIFT: begin
                    if (bit_index == 6'd41) begin
                        trim_so   <= 1'b0;
                        trim_done <= 1'b1;
                        state     <= DONE;
                    end else begin
                        trim_so   <= frame[bit_index];
                        bit_index <= bit_index + 6'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // Outputs
    assign cal_sel  = preamp;
    assign dac_code = trim_en ? codes : trim;

endmodule
