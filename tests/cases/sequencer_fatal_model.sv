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
    real pedestal_v [2][16];
    real gain [2][16];
    real droop_v_per_s [16];
    real offset_ps [16];

    initial $fatal(1, "lwb_channel_model: cannot open the parameter file");
endmodule
