// Blume logic in the transistor benches
`timescale 1ns/1ps

module blume_cosim (
    input  logic        clk,
    input  logic        cmp,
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
    output logic [4:0]  dac
);

    logic        rst_n = 1'b1;
    logic        cal_skip = 1'b0;
    logic        trim_load = 1'b0;
    logic [23:0] trim_in = '0;
    logic [23:0] trim;
    integer      release_cycles = 3;
    logic [23:0] trim_second = '0;
    integer      second_after = 0;
    integer      cycles = 0;
    integer      start_state = 0;
    integer      start_tick = 0;

    // Take the bench settings from the simulator's arguments
    initial begin
        // Assert reset with an edge at time zero, so that every register takes its reset value
        #0 rst_n = 1'b0;
        if ($value$plusargs("cal_skip=%d", cal_skip)) ;
        if ($value$plusargs("trim_load=%d", trim_load)) ;
        if ($value$plusargs("trim=%d", trim_in)) ;
        if ($value$plusargs("trim2=%d", trim_second)) ;
        if ($value$plusargs("second_after=%d", second_after)) ;
        if ($value$plusargs("release_cycles=%d", release_cycles)) ;
        if ($value$plusargs("start_state=%d", start_state)) ;
        if ($value$plusargs("start_tick=%d", start_tick)) ;
        repeat (release_cycles) @(negedge clk);
        rst_n = 1'b1;

        // Start a block run mid-frame in normal operation (1) or in a calibration pass (2), so
        // that it needs no sync frames
        if (start_state != 0) begin
            @(negedge clk);
            logic_core.tick = start_tick[6:0];
            logic_core.pass_frame = 4'd1;
            if (start_state == 2) logic_core.state = logic_core.SEARCH;
            else                  logic_core.state = logic_core.RUN;
        end
    end

    // Switch to a second trim word after a given number of clocks, for two passes in one run
    always @(negedge clk)
        if (rst_n) begin
            cycles <= cycles + 1;
            if (second_after > 0 && cycles == second_after) trim_in <= trim_second;
        end

    blume_logic logic_core (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_skip(cal_skip),
        .trim_load(trim_load), .trim_in(trim_in),
        .cal_done(cal_done), .cal(cal), .reset_n(reset_n),
        .clamp1_n(clamp1_n), .clamp2_n(clamp2_n), .p1(p1), .p2(p2), .slot(slot),
        .rd(rd), .prst_n(prst_n), .latch(latch), .dac(dac), .trim(trim)
    );

endmodule
