`timescale 1ps/1fs
module sequencer_tb;

    localparam realtime PERIOD = 2000.0;
    localparam real LEVEL_LOW = 0.70;
    localparam real LEVEL_HIGH = 0.95;
    localparam real OUT_TOLERANCE = 1.0e-3;
    localparam int SLOT = 25;
    localparam int SLOTS = 16;
    localparam int FIRST_EDGES = 48;

    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic test_mode = 1'b0;
    logic level_high = 1'b0;
    logic [7:0] stop_count = 8'd0;
    logic stop_phase = 1'b0;
    logic read_clock = 1'b0;

    logic clkp, clkn, rstb, run, test, level, ren, pre, busy, done, pos_error;
    logic [3:0] raddr, pos, pos_expected, pos_read;
    logic [3:0] pos_flip = 4'd0;
    logic [3:0] pos_seen;
    real in_v = LEVEL_LOW;
    real vtest_v;
    real out_v;

    always #(PERIOD / 2) clk = ~clk;
    always @(clk) clk_run <= #(PERIOD / 4) clk;
    assign pos_seen = pos ^ pos_flip;
    always @(level) vtest_v = level === 1'b1 ? LEVEL_HIGH : LEVEL_LOW;

    lwb_sequencer sequencer (
        .clk(clk), .clk_run(clk_run), .rst_n(rst_n), .start(start),
        .test_mode(test_mode), .level_high(level_high), .stop_count(stop_count),
        .stop_phase(stop_phase), .read_clock(read_clock),
        .clkp(clkp), .clkn(clkn), .rstb(rstb), .run(run), .test(test), .level(level),
        .raddr(raddr), .ren(ren), .pre(pre), .pos(pos_seen),
        .busy(busy), .done(done), .pos_expected(pos_expected), .pos_read(pos_read),
        .pos_error(pos_error)
    );

    lwb_channel_model channel (
        .in_v(in_v), .vtest_v(vtest_v), .test(test), .clkp(clkp), .clkn(clkn),
        .rstb(rstb), .run(run), .raddr(raddr), .ren(ren), .pre(pre),
        .pos(pos), .out_v(out_v)
    );

    // failed checks
    int failures = 0;
    int checks = 0;
    int reported = 0;

    task automatic judge(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (reported < 40) $display("FAIL %s", what);
            reported++;
        end
    endtask

    // the sequence being run
    realtime c0;
    int edges;
    bit phase_bit;
    bit read_clock_bit;
    bit test_bit;
    bit target_high;
    logic [3:0] raddr_before = 4'd0;
    logic done_before = 1'b0;
    logic [3:0] pos_read_before = 4'd0;
    logic pos_error_before = 1'b0;
    string name;

    function automatic int first_slot_edge(input int stop);
        return 9 + stop;
    endfunction

    // control timing, sampled an eighth of a period after every quarter period
    task automatic check_timeline();
        int stop = edges / 2;
        int first_slot = first_slot_edge(stop);
        int quarters = 4 * (first_slot + SLOT * SLOTS + 3);
        bit wrong [13];
        string signals [13] = '{"clkp", "clkn", "rstb", "run", "test", "level", "raddr", "ren",
                                "pre", "busy", "done", "pos_read", "pos_error"};

        foreach (wrong[i]) wrong[i] = 0;

        for (int q = 0; q < quarters; q++) begin
            real u;
            bit open;
            logic clkp_expected, rstb_expected, run_expected, ren_expected, pre_expected;
            logic busy_expected, done_expected;
            logic [3:0] raddr_expected;

            #((q == 0) ? PERIOD / 8 : PERIOD / 4);
            u = ($realtime - c0) / PERIOD;

            open = u >= 1.0 && u < 8.0 + stop;
            rstb_expected = !(u >= 3.0 && u < 4.0);
            run_expected = u >= 4.25 && u < 4.25 + stop + 0.5 * phase_bit;
            ren_expected = 1'b0;
            pre_expected = 1'b1;
            raddr_expected = raddr_before;
            busy_expected = 1'b1;
            done_expected = 1'b0;
            if (u >= first_slot) begin
                int slot = int'($floor((u - first_slot) / SLOT));
                real into_slot = u - first_slot - SLOT * slot;
                if (slot < SLOTS) begin
                    ren_expected = into_slot >= 3.0;
                    pre_expected = into_slot < 3.0;
                    if (into_slot >= 1.0) raddr_expected = slot;
                    else if (slot > 0) raddr_expected = slot - 1;
                    open = read_clock_bit && into_slot >= 20.0 && into_slot < 21.0;
                end else begin
                    raddr_expected = SLOTS - 1;
                    busy_expected = 1'b0;
                    done_expected = 1'b1;
                end
            end
            clkp_expected = clk & open;

            if (clkp !== clkp_expected) wrong[0] = 1;
            if (clkn !== !clkp_expected) wrong[1] = 1;
            if (rstb !== rstb_expected) wrong[2] = 1;
            if (run !== run_expected) wrong[3] = 1;
            if (test !== test_bit) wrong[4] = 1;
            if (level !== (test_bit ? target_high : !target_high)) wrong[5] = 1;
            if (raddr !== raddr_expected) wrong[6] = 1;
            if (ren !== ren_expected) wrong[7] = 1;
            if (pre !== pre_expected) wrong[8] = 1;
            if (busy !== busy_expected) wrong[9] = 1;
            if (done !== done_expected) wrong[10] = 1;
            if (u < first_slot && (pos_read !== pos_read_before || pos_error !== pos_error_before)) begin
                wrong[11] = 1;
                wrong[12] = 1;
            end
        end

        foreach (wrong[i]) judge(!wrong[i], {name, ": timeline of ", signals[i]});
    endtask

    // pedestal + gain x sampled level - droop x hold time, from the parameters the model holds
    function automatic real cell_level(input int index, input real level_v, input realtime sampled,
                                       input realtime read_time);
        realtime held = read_time - sampled - channel.offset_ps[index];
        return channel.pedestal_v[test_bit][index] + channel.gain[test_bit][index] * level_v
            - channel.droop_v_per_s[index] * held * 1.0e-12;
    endfunction

    // cell reads, 45 ns into each slot
    task automatic check_reads(input real level_v);
        int stop = edges / 2;
        int first_slot = first_slot_edge(stop);
        int position = (edges - 2) % 16;
        realtime last_sample = c0 + (5.5 + stop + 0.5 * phase_bit) * PERIOD;

        for (int k = 0; k < SLOTS; k++) begin
            realtime read_time = c0 + (first_slot + SLOT * k + 22.5) * PERIOD;
            realtime sampled;
            real expected;

            #(read_time - $realtime);
            sampled = last_sample - ((position - k + 16) % 16) * PERIOD / 2;
            expected = cell_level(k, level_v, sampled, read_time);
            judge(out_v > expected - OUT_TOLERANCE && out_v < expected + OUT_TOLERANCE,
                  $sformatf("%s: cell %0d read %.4f V, expected %.4f V", name, k, out_v, expected));
        end
    endtask

    // a start while busy must be ignored
    task automatic disturb();
        int stop = edges / 2;
        #((first_slot_edge(stop) + SLOT * 5 + 10) * PERIOD - PERIOD / 2);
        start = 1'b1;
        stop_count = 8'd3;
        stop_phase = !phase_bit;
        test_mode = !test_bit;
        #(PERIOD);
        start = 1'b0;
    endtask

    task automatic run_sequence(input bit test_setting, input bit high, input int edge_count,
                                input bit clock_in_reads, input logic [3:0] flip);
        int stop = edge_count / 2;
        real level_v = high ? LEVEL_HIGH : LEVEL_LOW;

        edges = edge_count;
        phase_bit = edge_count % 2;
        read_clock_bit = clock_in_reads;
        test_bit = test_setting;
        target_high = high;
        name = $sformatf("%s N=%0d", high ? "0.95 V" : "0.70 V", edge_count);
        if (test_setting) name = {"test ", name};
        else name = {"normal ", name};
        if (clock_in_reads) name = {name, " read_clock"};

        // the level the cells should hold comes from IN in normal mode and VTEST in test mode
        pos_flip = flip;
        in_v = test_setting ? (high ? LEVEL_LOW : LEVEL_HIGH) : level_v;

        @(negedge clk);
        start = 1'b1;
        test_mode = test_setting;
        level_high = test_setting ? high : !high;
        stop_count = stop;
        stop_phase = phase_bit;
        read_clock = clock_in_reads;
        @(posedge clk);
        c0 = $realtime;

        // settings must be held from c0 on, so scramble the inputs
        @(negedge clk);
        start = 1'b0;
        test_mode = !test_setting;
        level_high = !level_high;
        stop_count = ~stop_count;
        stop_phase = !phase_bit;
        read_clock = !clock_in_reads;

        fork
            check_timeline();
            check_reads(level_v);
            disturb();
        join

        judge(pos_expected === 4'((edge_count - 2) % 16), $sformatf("%s: pos_expected %0d", name, pos_expected));
        judge(pos === 4'((edge_count - 2) % 16), $sformatf("%s: model POS %0d", name, pos));
        judge(pos_read === (pos ^ flip), $sformatf("%s: pos_read %0d against POS %0d", name, pos_read, pos ^ flip));
        judge(pos_error === (flip != 4'd0), $sformatf("%s: pos_error %b", name, pos_error));

        raddr_before = raddr;
        done_before = done;
        pos_read_before = pos_read;
        pos_error_before = pos_error;
    endtask

    initial begin
        #100.0 rst_n = 1'b0;
        #(4 * PERIOD);
        rst_n = 1'b1;
        #(4 * PERIOD);

        for (int mode = 0; mode < 2; mode++)
            for (int high = 0; high < 2; high++)
                for (int n = FIRST_EDGES; n < FIRST_EDGES + 16; n++)
                    run_sequence(mode, high, n, (n + mode) % 2, 4'd0);

        // a channel that stops elsewhere must raise pos_error
        run_sequence(0, 1, 53, 0, 4'd5);
        run_sequence(0, 0, 52, 0, 4'd0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
