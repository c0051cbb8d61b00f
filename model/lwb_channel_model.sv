`timescale 1ps/1fs
module lwb_channel_model (
    input  real        in_v,
    input  real        vtest_v,
    input  logic       test,
    input  logic       clkp,
    input  logic       clkn,
    input  logic       rstb,
    input  logic       run,
    input  logic [3:0] raddr,
    input  logic       ren,
    input  logic       pre,
    output logic [3:0] pos,
    output real        out_v
);

    localparam int CELLS = 16;

    // nominal tt values, replaced by +lwb_params=PATH. pedestal and gain are kept for each mode, index
    // 0 normal and 1 test, because the signal gate and the test gate leave the bus at different levels
    // when a cell's switch opens
    real pedestal_v [2][CELLS];
    real gain [2][CELLS];
    real droop_v_per_s [CELLS];
    real offset_ps [CELLS];
    real precharge_v = 2.012;
    real settle_ps = 2500.0;
    real update_ps = 500.0;

    // held state of each cell
    real sample_v [CELLS];
    real sample_time_ps [CELLS];
    logic sample_test [CELLS];

    // ring state
    logic run_retimed = 1'b0;
    logic loaded = 1'b0;
    logic armed = 1'b0;
    int next_cell = 0;
    int edge_count = 0;
    int fall_edge [CELLS];
    logic clock_before = 1'bx;

    // read path state
    real target_v;
    real settled_ps = 0.0;

    initial begin
        string path;
        for (int i = 0; i < CELLS; i++) begin
            pedestal_v[0][i] = 1.2005;
            gain[0][i] = 0.980;
            pedestal_v[1][i] = 1.2005;
            gain[1][i] = 0.980;
            droop_v_per_s[i] = 177.0;
            offset_ps[i] = 438.0;
            sample_v[i] = 0.825;
            sample_time_ps[i] = 0.0;
            sample_test[i] = 1'b0;
            fall_edge[i] = -1;
        end
        if ($value$plusargs("lwb_params=%s", path))
            read_parameters(path);
        pos = 4'd0;
        out_v = precharge_v;
        target_v = precharge_v;
    end

    task automatic read_parameters(input string path);
        integer handle, count, index;
        string line, key;
        real value, pedestal, slope, test_pedestal, test_slope, droop, offset;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "lwb_channel_model: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            key = "";
            if (count == 0 || $sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
                continue;
            if (key == "cell") begin
                if ($sscanf(line, "cell %d %f %f %f %f %f %f", index, pedestal, slope, test_pedestal,
                            test_slope, droop, offset) != 7 || index < 0 || index >= CELLS)
                    $fatal(1, "lwb_channel_model: bad line in %s: %s", path, line);
                // a strobe cannot fall before the clock edge that ends it
                if (offset < 0.0)
                    $fatal(1, "lwb_channel_model: cell %0d samples %g ps before its edge", index, -offset);
                pedestal_v[0][index] = pedestal;
                gain[0][index] = slope;
                pedestal_v[1][index] = test_pedestal;
                gain[1][index] = test_slope;
                droop_v_per_s[index] = droop;
                offset_ps[index] = offset;
            end else if ($sscanf(line, "%s %f", key, value) == 2) begin
                // icarus compares strings wrongly in a case statement
                if (key == "precharge_v")
                    precharge_v = value;
                else if (key == "settle_ps")
                    settle_ps = value;
                else
                    $fatal(1, "lwb_channel_model: unknown parameter %s in %s", key, path);
            end else
                $fatal(1, "lwb_channel_model: bad line in %s: %s", path, line);
        end
        $fclose(handle);
    endtask

    function automatic real cell_level(input int index);
        int mode = sample_test[index] ? 1 : 0;
        return pedestal_v[mode][index] + gain[mode][index] * sample_v[index]
            - droop_v_per_s[index] * ($realtime - sample_time_ps[index]) * 1e-12;
    endfunction

    // start latch
    always @(rstb or run)
        if (!rstb && !run) begin
            loaded = 1'b1;
            armed = 1'b0;
            next_cell = 0;
        end

    // ring, on both clock edges
    // run is retimed on every edge. the first edge that sees the retimed run high moves the start
    // latch into the ring, every later one launches the next strobe, and a strobe falls two edges
    // after the edge that launched it
    always @(clkp) begin
        logic enable;
        if ((clkp === 1'b0 || clkp === 1'b1) && (clock_before === 1'b0 || clock_before === 1'b1)) begin
            enable = run_retimed;
            run_retimed = run;
            edge_count = edge_count + 1;

            for (int i = 0; i < CELLS; i++)
                if (fall_edge[i] == edge_count) begin
                    fall_edge[i] = -1;
                    take_sample(i);
                end

            if (enable && armed) begin
                fall_edge[next_cell] = edge_count + 2;
                next_cell = (next_cell + 1) % CELLS;
            end else if (enable && loaded) begin
                loaded = 1'b0;
                armed = 1'b1;
            end else if (!enable)
                armed = 1'b0;
        end
        clock_before = clkp;
    end

    task automatic take_sample(input int index);
        fork
            begin
                #(offset_ps[index]);
                sample_v[index] = test ? vtest_v : in_v;
                sample_test[index] = test;
                sample_time_ps[index] = $realtime;
                pos = index[3:0];
            end
        join_none
    endtask

    // read path
    // out settles toward vpre while pre is high and toward the addressed cell while ren is high, with
    // one time constant, and holds while both are low
    function automatic real read_target();
        if (pre)
            return precharge_v;
        if (ren)
            return cell_level(raddr);
        return out_v;
    endfunction

    task automatic settle();
        out_v = target_v + (out_v - target_v) * $exp(-($realtime - settled_ps) / settle_ps);
        settled_ps = $realtime;
        target_v = read_target();
    endtask

    // updates stop once out has settled to 1 uV, until the next read control changes
    initial forever begin
        if (out_v - target_v < 1e-6 && target_v - out_v < 1e-6)
            @(pre or ren or raddr);
        else
            #(update_ps);
        settle();
    end

endmodule
