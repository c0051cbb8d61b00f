`timescale 1ps/1ps

// the tester's side of the channel benches under d_cosim: the 500 MHz clock, its quarter-period
// copy and the sequencer, run through the passes of one plan. the clocks stay inside, so they add
// no analog time points; only the sequencer's outputs cross the bridges.
module channel_driver (
    input  logic [3:0]  pos,
    output logic [10:0] pins
);
    localparam int Period = 2000;

    logic clk = 1'b1;
    logic clk_run = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic test_mode = 1'b0;
    logic level_high = 1'b0;
    logic [7:0] stop_count = 8'd0;
    logic stop_phase = 1'b0;
    logic read_clock = 1'b0;

    logic clkp, clkn, rstb, run, test, level, ren, pre, busy, done, pos_error;
    logic [3:0] raddr, pos_expected, pos_read;

    always #(Period / 2) clk = ~clk;
    always @(clk) clk_run <= #(Period / 4) clk;

    lwb_sequencer sequencer (
        .clk, .clk_run, .rst_n, .start, .test_mode, .level_high, .stop_count, .stop_phase,
        .read_clock, .clkp, .clkn, .rstb, .run, .test, .level, .raddr, .ren, .pre, .pos,
        .busy, .done, .pos_expected, .pos_read, .pos_error
    );

    assign pins = {clkp, clkn, rstb, run, test, raddr, ren, pre};

    // one pass: settings on the falling edge before the clk edge 2 ns into it, which samples start
    task automatic pass(input string name, input longint begin_ps, input logic mode_test,
                        input logic high, input int edges, input logic clocked_reads);
        #(begin_ps + Period / 2 - $time);
        test_mode = mode_test;
        level_high = high;
        stop_count = 8'(edges / 2);
        stop_phase = 1'(edges % 2);
        read_clock = clocked_reads;
        start = 1'b1;
        #(Period);
        start = 1'b0;
        wait (done);
        $display("sequencer: pass %s pos_expected = %0d pos_read = %0d", name, pos_expected, pos_read);
    endtask

    initial begin
        #(Period / 20) rst_n = 1'b0;
        #(Period / 5) rst_n = 1'b1;
`include `PROGRAM
    end
endmodule
