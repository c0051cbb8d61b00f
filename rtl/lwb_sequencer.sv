`timescale 1ps/1fs
module lwb_sequencer (
    input  logic       clk,
    input  logic       clk_run,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_mode,
    input  logic       level_high,
    input  logic [7:0] stop_count,
    input  logic       stop_phase,
    input  logic       read_clock,
    output logic       clkp,
    output logic       clkn,
    output logic       rstb,
    output logic       run,
    output logic       test,
    output logic       level,
    output logic [3:0] raddr,
    output logic       ren,
    output logic       pre,
    input  logic [3:0] pos,
    output logic       busy,
    output logic       done,
    output logic [3:0] pos_expected,
    output logic [3:0] pos_read,
    output logic       pos_error
);

    localparam logic [8:0] RSTB_EDGE = 9'd3;
    localparam logic [8:0] GATE_CLOSE_EDGE = 9'd7;
    localparam logic [8:0] FIRST_SLOT_EDGE = 9'd9;
    localparam logic [4:0] SLOT_LAST = 5'd24;
    localparam logic [4:0] READ_CLOCK_EDGE = 5'd19;

    typedef enum logic [1:0] {IDLE, CAPTURE, READ} state_type;

    state_type  state;
    logic [8:0] edge_count;
    logic [4:0] slot_cycle;
    logic [4:0] address;
    logic [7:0] stop_count_held;
    logic [8:0] run_end_edge;
    logic [8:0] gate_close_edge;
    logic [8:0] first_slot_edge;
    logic       stop_phase_held;
    logic       read_clock_held;
    logic       gate_enable;
    logic       run_window;
    logic       run_request;
    logic       run_rise;
    logic       run_fall;
    logic       clock_gated;

    assign pos_expected = {stop_count_held[2:0], stop_phase_held} - 4'd2;

    // capture and read-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            edge_count <= '0;
            slot_cycle <= '0;
            address <= '0;
            stop_count_held <= '0;
            run_end_edge <= '0;
            gate_close_edge <= '0;
            first_slot_edge <= '0;
            stop_phase_held <= 1'b0;
            read_clock_held <= 1'b0;
            test <= 1'b0;
            level <= 1'b0;
            gate_enable <= 1'b0;
            run_window <= 1'b0;
            rstb <= 1'b1;
            raddr <= '0;
            ren <= 1'b0;
            pre <= 1'b1;
            busy <= 1'b0;
            done <= 1'b0;
            pos_read <= '0;
            pos_error <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state <= CAPTURE;
                    edge_count <= 9'd1;
                    stop_count_held <= stop_count;
                    run_end_edge <= RSTB_EDGE + {1'b0, stop_count};
                    gate_close_edge <= GATE_CLOSE_EDGE + {1'b0, stop_count};
                    first_slot_edge <= FIRST_SLOT_EDGE + {1'b0, stop_count};
                    stop_phase_held <= stop_phase;
                    read_clock_held <= read_clock;
                    test <= test_mode;
                    level <= level_high;
                    gate_enable <= 1'b1;
                    busy <= 1'b1;
                    done <= 1'b0;
                end

                CAPTURE: begin
                    edge_count <= edge_count + 9'd1;
                    if (edge_count == RSTB_EDGE) begin
                        rstb <= 1'b0;
                        run_window <= 1'b1;
                    end
                    if (edge_count == RSTB_EDGE + 9'd1)
                        rstb <= 1'b1;
                    if (edge_count == run_end_edge)
                        run_window <= 1'b0;
                    if (edge_count == gate_close_edge)
                        gate_enable <= 1'b0;
                    if (edge_count == first_slot_edge) begin
                        state <= READ;
                        slot_cycle <= 5'd1;
                        address <= '0;
                        pos_read <= pos;
                        pos_error <= pos != pos_expected;
                    end
                end

                READ: begin
                    slot_cycle <= slot_cycle == SLOT_LAST ? 5'd0 : slot_cycle + 5'd1;
                    case (slot_cycle)
                        5'd0: begin
                            ren <= 1'b0;
                            pre <= 1'b1;
                            if (address == 5'd16) begin
                                state <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end
                        end
                        5'd1: raddr <= address[3:0];
                        5'd3: begin
                            pre <= 1'b0;
                            ren <= 1'b1;
                        end
                        READ_CLOCK_EDGE: gate_enable <= read_clock_held;
                        READ_CLOCK_EDGE + 5'd1: gate_enable <= 1'b0;
                        SLOT_LAST: address <= address + 5'd1;
                        default: ;
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

    // run launch, a quarter period after the clock edges
    // run_request moves on the falling clk edge so that each hop to the next clock is 3T/4 or T/2
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) run_request <= 1'b0;
        else run_request <= run_window;

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) run_rise <= 1'b0;
        else run_rise <= run_request;

    always_ff @(negedge clk_run or negedge rst_n)
        if (!rst_n) run_fall <= 1'b0;
        else run_fall <= run_rise & stop_phase_held;

    assign run = run_rise | run_fall;

    // channel clock
    lwb_clock_gate gate (
        .clk(clk),
        .rst_n(rst_n),
        .enable(gate_enable),
        .gated(clock_gated)
    );

    assign clkp = clock_gated;
    assign clkn = ~clock_gated;

endmodule

module lwb_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    // the kit cell has no reset, and its latch clears on the first low phase of clk
    sg13g2_lgcp_1 kit_gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!rst_n) enable_latched = 1'b0;
        else if (!clk) enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule
