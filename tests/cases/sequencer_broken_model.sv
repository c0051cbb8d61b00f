`timescale 1ps/1fs
module lwb_channel_model (
    input  real in_v
    output real out_v
);
endmodule
