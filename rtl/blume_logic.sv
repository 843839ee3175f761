// Blume timing and calibration logic

module blume_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        cal_skip,
    input  logic        trim_load,
    input  logic [23:0] trim_in,
    output logic        cal_done,
    output logic        cal,
    output logic        reset_n,
    output logic        clamp1_n,
    output logic        clamp2_n,
    output logic [3:0]  p1,
    output logic [3:0]  p2,
    output logic [3:0]  slot,
    output logic [3:0]  rd,
    output logic        prst_n,
    output logic        latch,
    output logic [4:0]  dac,
    output logic [23:0] trim
);

    // Frame counter: 128 clocks, four slots of 32
    logic [6:0] tick;
    logic [1:0] slot_index;
    logic [4:0] cycle;

    assign slot_index = tick[6:5];
    assign cycle      = tick[4:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tick <= '0;
        else        tick <= tick + 7'd1;

    wire frame_end = (tick == 7'd127);

    // Sequencer states
    typedef enum logic [1:0] {SYNC, SEARCH, CLEAR, RUN} state_t;
    state_t      state;
    logic [1:0]  sync_frames;
    logic [2:0]  pass_index;     // 0 reads the sign, 1 to 4 try bits 8, 4, 2, 1
    logic [3:0]  pass_frame;     // 0 auto-zero, 1 to 8 ramp, decision at the end of P1 in frame 8

    // Trim registers: per channel {sign, half, b8, b4, b2, b1}
    logic [5:0] code [4];
    logic [3:0] first_sign;      // comparator answer of pass 0, 1 when V1 rose

    wire decision_frame = (state == SEARCH) && (pass_frame == 4'd8);
    wire last_pass      = (pass_index == 3'd4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SYNC;
            sync_frames <= '0;
            pass_index  <= '0;
            pass_frame  <= '0;
        end else if (frame_end) begin
            case (state)
                SYNC: begin
                    sync_frames <= sync_frames + 2'd1;
                    // Codes kept by the host need no search and no second frame
                    if (cal_skip)                 state <= CLEAR;
                    else if (sync_frames == 2'd1) state <= SEARCH;
                end
                SEARCH: begin
                    if (pass_frame == 4'd8) begin
                        pass_frame <= '0;
                        if (last_pass) state <= CLEAR;
                        else           pass_index <= pass_index + 3'd1;
                    end else begin
                        pass_frame <= pass_frame + 4'd1;
                    end
                end
                CLEAR:   state <= RUN;
                default: state <= RUN;
            endcase
        end
    end

    // Decision: the latch fires two cycles before the end of P1 and its answer is read three cycles later
    wire decide = decision_frame && (cycle == 5'd16);

    // Search: sign first, then magnitude bits from the MSB down
    integer ch;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (ch = 0; ch < 4; ch = ch + 1) code[ch] <= '0;
            first_sign <= '0;
        end else if (trim_load) begin
            for (ch = 0; ch < 4; ch = ch + 1) code[ch] <= trim_in[6*ch +: 6];
        end else if (state == SEARCH && pass_frame == 4'd0 && cycle == 5'd0 && pass_index != 3'd0) begin
            // Try the next magnitude bit from the start of the auto-zero frame
            for (ch = 0; ch < 4; ch = ch + 1)
                code[ch][4 - pass_index] <= 1'b1;
        end else if (decide) begin
            if (pass_index == 3'd0) begin
                // A rising ramp needs a negative trim
                first_sign[slot_index] <= cmp;
                code[slot_index][5]    <= cmp;
            end else if (cmp != first_sign[slot_index]) begin
                // Drop a bit that flipped the residual's sign
                code[slot_index][4 - pass_index] <= 1'b0;
            end
            // Add the half unit after the last magnitude decision, so that the search rounds
            if (last_pass) code[slot_index][4] <= 1'b1;
        end
    end

    // Phases of the current slot
    wire in_p1    = (cycle <= 5'd14);
    wire in_p2    = (cycle >= 5'd16) && (cycle <= 5'd30);
    wire dac_step = (cycle <= 5'd15);

    // End every read a clock before INT1's channel switches open, so that the amplifier
    // absorbs the read switch's kick while the channel's capacitor is still in its loop
    wire az_window   = (cycle <= 5'd13);
    wire read_window = (cycle >= 5'd7) && (cycle <= 5'd13);

    // Sampling edges lead the integrators' own edges by one clock, so that each sample is
    // taken while the amplifier that drives it is still in feedback
    wire in_clamp2 = (cycle <= 5'd13);
    wire in_slot   = (cycle <= 5'd29);

    // Register every output so that no glitch reaches a level shifter.
    // Every output is low in reset, and all-low is the safe state of the analog core: both
    // integrators reset and clamped, DAC tops and comparator inputs at VAG.
    integer i;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal      <= 1'b0;
            cal_done <= 1'b0;
            reset_n  <= 1'b0;
            clamp1_n <= 1'b0;
            clamp2_n <= 1'b0;
            p1       <= '0;
            p2       <= '0;
            slot     <= '0;
            rd       <= '0;
            prst_n   <= 1'b0;
            latch    <= 1'b0;
            dac      <= '0;
        end else begin
            cal      <= (state == SEARCH);
            cal_done <= (state == RUN);
            reset_n  <= (state == SEARCH) || (state == RUN);
            clamp1_n <= !in_p2;
            clamp2_n <= !in_clamp2;
            for (i = 0; i < 4; i = i + 1) begin
                p1[i]   <= in_p1   && (slot_index == i);
                p2[i]   <= in_p2   && (slot_index == i);
                slot[i] <= in_slot && (slot_index == i);
                rd[i]   <= (state == SEARCH) && (slot_index == i)
                           && ((pass_frame == 4'd0 && az_window) || (decision_frame && read_window));
            end
            // Release the preamp inputs only in calibration: for the read window and the cycle
            // after each P1. In the auto-zero frame the release comes one clock before rd opens,
            // which makes it the sampling instant.
            prst_n <= (state == SEARCH)
                      && ((cycle == 5'd15)
                          || (pass_frame == 4'd0 && cycle == 5'd13)
                          || (decision_frame && cycle >= 5'd6 && cycle <= 5'd13));
            latch  <= decision_frame && (cycle == 5'd13);
            // Drive the shared DAC bus with the current slot's code: a selected cap steps away
            // from its rest level during P1
            dac <= code[slot_index][4:0] & {5{dac_step ^ code[slot_index][5]}};
        end
    end

    always_comb
        for (int c = 0; c < 4; c = c + 1) trim[6*c +: 6] = code[c];

endmodule
