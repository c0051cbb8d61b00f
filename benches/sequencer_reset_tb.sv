`timescale 1ps/1fs
module sequencer_reset_tb;

    localparam realtime PERIOD = 2000.0;

    // one sequencer with its clocks running, one with them held low, one held high
    logic clk_running = 1'b0;
    logic clk_run_running = 1'b0;
    logic clk_held_low = 1'b0;
    logic clk_held_high = 1'b1;
    logic rst_n;
    logic start = 1'b0;
    logic [3:0] pos = 4'd0;
    int unknown_outputs = 0;

    always #(PERIOD / 2) clk_running = ~clk_running;
    always @(clk_running) clk_run_running <= #(PERIOD / 4) clk_running;

    logic [22:0] outputs_running;
    logic [22:0] outputs_low;
    logic [22:0] outputs_high;

    lwb_sequencer running (
        .clk(clk_running), .clk_run(clk_run_running), .rst_n(rst_n), .start(start),
        .test_mode(1'b0), .level_high(1'b0), .stop_count(8'd24), .stop_phase(1'b0), .read_clock(1'b0),
        .clkp(outputs_running[0]), .clkn(outputs_running[1]), .rstb(outputs_running[2]),
        .run(outputs_running[3]), .test(outputs_running[4]), .level(outputs_running[5]),
        .raddr(outputs_running[9:6]), .ren(outputs_running[10]), .pre(outputs_running[11]), .pos(pos),
        .busy(outputs_running[12]), .done(outputs_running[13]), .pos_expected(outputs_running[17:14]),
        .pos_read(outputs_running[21:18]), .pos_error(outputs_running[22])
    );

    lwb_sequencer held_low (
        .clk(clk_held_low), .clk_run(clk_held_low), .rst_n(rst_n), .start(start),
        .test_mode(1'b0), .level_high(1'b0), .stop_count(8'd24), .stop_phase(1'b0), .read_clock(1'b0),
        .clkp(outputs_low[0]), .clkn(outputs_low[1]), .rstb(outputs_low[2]),
        .run(outputs_low[3]), .test(outputs_low[4]), .level(outputs_low[5]),
        .raddr(outputs_low[9:6]), .ren(outputs_low[10]), .pre(outputs_low[11]), .pos(pos),
        .busy(outputs_low[12]), .done(outputs_low[13]), .pos_expected(outputs_low[17:14]),
        .pos_read(outputs_low[21:18]), .pos_error(outputs_low[22])
    );

    lwb_sequencer held_high (
        .clk(clk_held_high), .clk_run(clk_held_high), .rst_n(rst_n), .start(start),
        .test_mode(1'b0), .level_high(1'b0), .stop_count(8'd24), .stop_phase(1'b0), .read_clock(1'b0),
        .clkp(outputs_high[0]), .clkn(outputs_high[1]), .rstb(outputs_high[2]),
        .run(outputs_high[3]), .test(outputs_high[4]), .level(outputs_high[5]),
        .raddr(outputs_high[9:6]), .ren(outputs_high[10]), .pre(outputs_high[11]), .pos(pos),
        .busy(outputs_high[12]), .done(outputs_high[13]), .pos_expected(outputs_high[17:14]),
        .pos_read(outputs_high[21:18]), .pos_error(outputs_high[22])
    );

    function automatic int count_unknown(input logic [22:0] bits);
        int count = 0;
        for (int i = 0; i < 23; i++)
            if ($isunknown(bits[i])) count++;
        return count;
    endfunction

    task automatic check(input string label, input logic [22:0] bits);
        int count = count_unknown(bits);
        if (count != 0) $display("unknown after reset: %s %b", label, bits);
        unknown_outputs += count;
    endtask

    // rst_n starts unknown, as at power-up, and is then driven low
    initial begin
        #100.0 rst_n = 1'b0;
        #(10 * PERIOD + 200.0);
        check("running, in reset", outputs_running);
        check("held low, in reset", outputs_low);
        check("held high, in reset", outputs_high);

        rst_n = 1'b1;
        #(10 * PERIOD);
        check("running, released", outputs_running);
        check("held low, released", outputs_low);
        check("held high, released", outputs_high);

        // reset again in mid-sequence, with the clocks running
        @(negedge clk_running) start = 1'b1;
        @(negedge clk_running) start = 1'b0;
        #(20 * PERIOD + 100.0);
        rst_n = 1'b0;
        #(PERIOD);
        check("running, reset in sequence", outputs_running);
        rst_n = 1'b1;
        #(3 * PERIOD);
        check("running, released in sequence", outputs_running);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
