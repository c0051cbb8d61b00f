`timescale 1ps/1fs
module lwb_channel_model_tb;

    localparam real PERIOD_PS = 2000.0;
    localparam real SLOT_PS = 50000.0;
    localparam real LOW_V = 0.70;
    localparam real HIGH_V = 0.95;

    real in_v = LOW_V;
    real vtest_v = LOW_V;
    logic test = 1'b0;
    logic clkp = 1'b0;
    logic clkn = 1'b1;
    logic rstb = 1'b1;
    logic run = 1'b0;
    logic [3:0] raddr = 4'd0;
    logic ren = 1'b0;
    logic pre = 1'b1;
    logic [3:0] pos;
    real out_v;

    lwb_channel_model dut (.*);

    // input state: a dc level, or a pulse from its onset
    logic pulsed = 1'b0;
    real dc_v = LOW_V;
    real onset_ps = 0.0;
    real last_edge_ps = 0.0;

    // clock held low through the reads
    logic clock_on = 1'b0;

    always #(PERIOD_PS / 2)
        if (clock_on) begin
            clkp = ~clkp;
            clkn = ~clkn;
        end

    // four edges, reset, run for a number of edges with run moving a quarter period after an edge, six
    // edges after the stop. the newest cell samples on the third edge after run falls.
    task automatic capture(input int edges, input logic pulse, input real phase_ps);
        clock_on = 1'b1;
        repeat (4) @(clkp);
        #(PERIOD_PS / 4) rstb = 1'b0;
        @(clkp);
        #(PERIOD_PS / 4) rstb = 1'b1;
        @(clkp);
        #(PERIOD_PS / 4) run = 1'b1;
        last_edge_ps = $realtime - PERIOD_PS / 4 + (edges + 3) * PERIOD_PS / 2;
        if (pulse) begin
            onset_ps = last_edge_ps - 12000.0 + phase_ps;
            pulsed = 1'b1;
        end
        repeat (edges) @(clkp);
        #(PERIOD_PS / 4) run = 1'b0;
        repeat (6) @(clkp);
        if (clkp)
            @(clkp);
        clock_on = 1'b0;
    endtask

    task automatic read_cells(input int number);
        for (int index = 0; index < 16; index++) begin
            ren = 1'b0;
            pre = 1'b1;
            #1000 raddr = index[3:0];
            #5000;
            pre = 1'b0;
            ren = 1'b1;
            #39000 $display("read %0d %0d %.7f", number, index, out_v);
            #(SLOT_PS - 45000);
        end
        ren = 1'b0;
        pre = 1'b1;
    endtask

    // sipm-like pulse: 1 ns linear rise from the bottom to the top of the span, 4 ns exponential fall
    function automatic real input_level(input real t_ps);
        real age;
        if (!pulsed)
            return dc_v;
        age = t_ps - onset_ps;
        if (age <= 0.0)
            return LOW_V;
        if (age < 1000.0)
            return LOW_V + (HIGH_V - LOW_V) * age / 1000.0;
        return LOW_V + (HIGH_V - LOW_V) * $exp(-(age - 1000.0) / 4000.0);
    endfunction

    // 1 ps updates over the rise and 10 ps over the fall keep the input within 0.7 mV of the shape
    initial forever begin
        in_v = input_level($realtime);
        if (!pulsed)
            @(pulsed or dc_v);
        else if ($realtime < onset_ps - 10.0)
            #(onset_ps - 10.0 - $realtime);
        else if ($realtime < onset_ps + 1010.0)
            #1;
        else if ($realtime < onset_ps + 16000.0)
            #10;
        else
            @(pulsed);
    end

    initial begin
        int levels, pulses, seed, edges, number, mode;
        real level, phase_ps;
        if (!$value$plusargs("levels=%d", levels))
            levels = 0;
        if (!$value$plusargs("pulses=%d", pulses))
            pulses = 0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        // +test=1 samples the levels through VTEST in test mode
        if (!$value$plusargs("test=%d", mode))
            mode = 0;
        test = mode != 0;
        if (levels == 0 && pulses == 0)
            $fatal(1, "lwb_channel_model_tb: give +levels=N or +pulses=N");
        number = 0;

        // linearity, every cell at every level
        for (int step = 0; step < levels; step++) begin
            level = LOW_V + (HIGH_V - LOW_V) * step / (levels - 1);
            pulsed = 1'b0;
            dc_v = level;
            vtest_v = level;
            #10000;
            capture(18, 1'b0, 0.0);
            $display("level %0d %.6f", number, level);
            #4000;
            read_cells(number);
            number++;
        end

        // pulses: the stop position and the onset phase vary from capture to capture, the onset
        // lies 10 to 12 ns before the edge on which the newest cell samples
        for (int count = 0; count < pulses; count++) begin
            edges = 18 + $urandom(seed) % 16;
            seed = seed + 1;
            phase_ps = PERIOD_PS * ($urandom(seed) % 100000) / 100000.0;
            seed = seed + 1;
            #10000;
            capture(edges, 1'b1, phase_ps);
            $display("pulse %0d %0d %.3f", number, pos, onset_ps - last_edge_ps);
            #4000;
            read_cells(number);
            pulsed = 1'b0;
            number++;
        end
        $finish;
    end

endmodule
