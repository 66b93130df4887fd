// ---------------------------------------------------------------------------
// surslice_cal_wrap.v  packed-port wrapper for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so the controller is seen through one
// input vector and one output vector.
module surslice_cal_wrap (
    input  wire [3:0]  in,
    output wire [31:0] out
);

    surslice_cal calibration (
        .CLK      (in[3]),
        .RST_N    (in[2]),
        .Q_HI     (in[1]),
        .Q_LO     (in[0]),
        .CAL      (out[31]),
        .DONE     (out[30]),
        .TRIM_HI  (out[29:25]),
        .TRIM_LO  (out[24:20]),
        .CODE_HI  (out[19:15]),
        .CODEN_HI (out[14:10]),
        .CODE_LO  (out[9:5]),
        .CODEN_LO (out[4:0])
    );

endmodule
