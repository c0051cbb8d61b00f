`timescale 1ps/1fs
module sequencer_reset_tb;

    localparam realtime PERIOD = 2000.0;

    // one sequencer with its clocks running, one with them held low, one held high
    logic clk_running = 1'b0;
    logic clk_run_running = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic [3:0] pos = 4'd0;
    int unknown_outputs = 0;

    always #(PERIOD / 2) clk_running = ~clk_running;
    always @(clk_running) clk_run_running <= #(PERIOD / 4) clk_running;

    logic [2:0] clk;
    logic [2:0] clk_run;
    logic [22:0] outputs [3];
    string labels [3] = '{"running", "held low", "held high"};

    assign clk = {1'b1, 1'b0, clk_running};
    assign clk_run = {1'b1, 1'b0, clk_run_running};

    for (genvar i = 0; i < 3; i++) begin : sequencers
        lwb_sequencer sequencer (
            .clk(clk[i]), .clk_run(clk_run[i]), .rst_n(rst_n), .start(start),
            .test_mode(1'b0), .level_high(1'b0), .stop_count(8'd24), .stop_phase(1'b0), .read_clock(1'b0),
            .clkp(outputs[i][0]), .clkn(outputs[i][1]), .rstb(outputs[i][2]),
            .run(outputs[i][3]), .test(outputs[i][4]), .level(outputs[i][5]),
            .raddr(outputs[i][9:6]), .ren(outputs[i][10]), .pre(outputs[i][11]), .pos(pos),
            .busy(outputs[i][12]), .done(outputs[i][13]), .pos_expected(outputs[i][17:14]),
            .pos_read(outputs[i][21:18]), .pos_error(outputs[i][22])
        );
    end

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
    task automatic check_all(input string when);
        for (int i = 0; i < 3; i++) check({labels[i], ", ", when}, outputs[i]);
    endtask

    // rst_n starts unknown, as at power-up, and is then driven low
    initial begin
        #100.0 rst_n = 1'b0;
        #(10 * PERIOD + 200.0);
        check_all("in reset");

        rst_n = 1'b1;
        #(10 * PERIOD);
        check_all("released");

        // reset again in mid-sequence, with the clocks running
        @(negedge clk_running) start = 1'b1;
        @(negedge clk_running) start = 1'b0;
        #(20 * PERIOD + 100.0);
        rst_n = 1'b0;
        #(PERIOD);
        check("running, reset in sequence", outputs[0]);
        rst_n = 1'b1;
        #(3 * PERIOD);
        check("running, released in sequence", outputs[0]);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
