`timescale 1ps/1fs
module lwb_channel_model_tb;

    localparam real PERIOD_PS = 2000.0;
    localparam real SLOT_PS = 50000.0;
    localparam int RUN_EDGES = 18;

    real in_v = 0.825;
    real vtest_v = 0.825;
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

    always #(PERIOD_PS / 2) begin
        clkp = ~clkp;
        clkn = ~clkn;
    end

    // four edges, reset, run for RUN_EDGES edges with run moving a quarter period after an edge, six
    // edges after the stop
    task automatic capture();
        repeat (4) @(clkp);
        #(PERIOD_PS / 4) rstb = 1'b0;
        @(clkp);
        #(PERIOD_PS / 4) rstb = 1'b1;
        @(clkp);
        #(PERIOD_PS / 4) run = 1'b1;
        repeat (RUN_EDGES) @(clkp);
        #(PERIOD_PS / 4) run = 1'b0;
        repeat (6) @(clkp);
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

    initial begin
        string path, mode;
        integer handle, count, number;
        real level;
        if (!$value$plusargs("captures=%s", path))
            $fatal(1, "lwb_channel_model_tb: no +captures=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "lwb_channel_model_tb: cannot open %s", path);
        number = 0;
        while ($fscanf(handle, "%s %f", mode, level) == 2) begin
            test = (mode == "test");
            if (test)
                vtest_v = level;
            else
                in_v = level;
            #10000;
            capture();
            $display("pos %0d %0d", number, pos);
            #4000;
            read_cells(number);
            number++;
        end
        $fclose(handle);
        if (number == 0)
            $fatal(1, "lwb_channel_model_tb: no captures in %s", path);
        $finish;
    end

endmodule
