// Blume logic reset test
//
// Asserts reset at power-up, during calibration and in normal operation, and checks every output
// bit of blume_logic at each clock edge while reset is released. A bit that is X or Z at any such
// edge is counted once. Prints one line a scenario and the summary line that benches/logic.py reads.
`timescale 1ns/1ps

module logic_reset;

    localparam real HALF_NS = 31.25;       // 16 MHz clock
    localparam int  FRAME = 128;           // clocks a frame
    localparam int  CAL_FRAMES = 48;       // two sync frames, five passes of nine, one clearing frame
    localparam int  NOUT = 53;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cmp = 1'b0;
    logic        cal_skip = 1'b0;
    logic        trim_load = 1'b0;
    logic [23:0] trim_in = '0;

    logic        cal_done, cal, reset_n, clamp1_n, clamp2_n, prst_n, latch;
    logic [3:0]  p1, p2, slot, rd;
    logic [4:0]  dac;
    logic [23:0] trim;

    blume_logic dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .cal_skip(cal_skip), .trim_load(trim_load),
        .trim_in(trim_in), .cal_done(cal_done), .cal(cal), .reset_n(reset_n),
        .clamp1_n(clamp1_n), .clamp2_n(clamp2_n), .p1(p1), .p2(p2), .slot(slot), .rd(rd),
        .prst_n(prst_n), .latch(latch), .dac(dac), .trim(trim)
    );

    wire [NOUT-1:0] outs = {cal_done, cal, reset_n, clamp1_n, clamp2_n, p1, p2, slot, rd, prst_n,
                            latch, dac, trim};

    always #(HALF_NS) clk = ~clk;

    // Drive the comparator answer from a fixed-seed LFSR, changing after each falling edge
    logic [15:0] lfsr = 16'hACE1;
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp  <= lfsr[0];
    end

    // Mark each output bit that is unknown at a clock edge while reset is released
    logic [NOUT-1:0] seen = '0;
    logic [NOUT-1:0] seen_here = '0;
    integer          edges = 0;
    task automatic check_outputs;
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            for (int i = 0; i < NOUT; i++)
                if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_here[i] = 1'b1;
        end
    endtask
    always @(posedge clk) check_outputs();
    always @(negedge clk) check_outputs();

    task automatic run_clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Close a scenario: report its checked edges and unknown bits, then start the next count
    task automatic report(input string name);
        $display("scenario %s: %0d clock edges checked, %0d unknown output bits, cal_done %b",
                 name, edges, $countones(seen_here), cal_done);
        seen = seen | seen_here;
        seen_here = '0;
        edges = 0;
    endtask

    initial begin
        // Power-up: reset from time zero, released at a falling edge after three clocks
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        run_clocks((CAL_FRAMES + 4) * FRAME);
        report("power-up, then calibration and normal operation");

        // Reset in calibration: twenty frames into the search, off the clock edges
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run_clocks(20 * FRAME);
        #17.3 rst_n = 1'b0;
        #90.1 rst_n = 1'b1;
        run_clocks((CAL_FRAMES + 4) * FRAME);
        report("reset during calibration");

        // Reset in normal operation, then a restart with codes kept by the host
        #23.9 rst_n = 1'b0;
        trim_load = 1'b1;
        trim_in   = 24'd2130440;
        cal_skip  = 1'b1;
        #70.2 rst_n = 1'b1;
        run_clocks(6 * FRAME);
        #41.6 rst_n = 1'b0;
        trim_load = 1'b0;
        cal_skip  = 1'b0;
        #5.0 rst_n = 1'b1;
        run_clocks((CAL_FRAMES + 4) * FRAME);
        report("reset in normal operation");

        $display("unknown_outputs = %0d", $countones(seen));
        $finish;
    end

endmodule
