// ---------------------------------------------------------------------------
// surslice_cal_wrap.v  packed-port wrapper for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so the controller is seen through one
// input vector and one output vector.
module surslice_cal_wrap (
    input  wire [3:0]  in,
    output wire [27:0] out
);

    surslice_cal calibration (
        .CLK     (in[3]),
        .RST_N   (in[2]),
        .Q_HI    (in[1]),
        .Q_LO    (in[0]),
        .CAL     (out[27]),
        .DONE    (out[26]),
        .TRIM_HI (out[25:21]),
        .TRIM_LO (out[20:16]),
        .ER_HI   (out[15:12]),
        .EI_HI   (out[11:8]),
        .ER_LO   (out[7:4]),
        .EI_LO   (out[3:0])
    );

endmodule
