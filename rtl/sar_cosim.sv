// Flat-vector wrapper of sar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps
module sar_cosim (
    input  logic [4:0]  in,      // clk rst_n start pd q
    output logic [27:0] out_a,   // smpt smpb den aen pa pb na
    output logic [20:0] out_b    // nb p1u p1d code eoc
);

    // The shim reads each output vector through a 32-bit int, so no vector may pass 31 bits.
    sar_ctrl core (
        .clk   (in[4]),
        .rst_n (in[3]),
        .start (in[2]),
        .pd    (in[1]),
        .q     (in[0]),
        .smpt  (out_a[27]),
        .smpb  (out_a[26]),
        .den   (out_a[25]),
        .aen   (out_a[24]),
        .pa    (out_a[23:16]),
        .pb    (out_a[15:8]),
        .na    (out_a[7:0]),
        .nb    (out_b[20:13]),
        .p1u   (out_b[12]),
        .p1d   (out_b[11]),
        .code  (out_b[10:1]),
        .eoc   (out_b[0])
    );

endmodule
