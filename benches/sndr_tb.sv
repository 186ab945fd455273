// Coherent record of the model near Nyquist at -1 dBFS, noises on.
`timescale 1ns / 1ps
module sndr_tb;

    `include "model_frame.svh"

    localparam int RECORD = 1024;
    localparam int CYCLES = 497;                      // prime, so every code phase differs
    localparam real RATE = 1.0e6;
    localparam real FREQUENCY = CYCLES * RATE / RECORD;
    localparam real AMPLITUDE = 0.8912509;            // -1 dBFS of 1 V peak differential
    localparam real PI = 3.14159265358979;

    // The input moves at every clock edge, ahead of the sequencer's own updates, so the
    // sampling instant at the falling edge of c3 sees its exact value and slope.
    always @(clk) begin
        real phase;
        phase = 2 * PI * FREQUENCY * $realtime * 1.0e-9;
        vinp = VCM + AMPLITUDE / 2 * $sin(phase);
        vinn = VCM - AMPLITUDE / 2 * $sin(phase);
        slewp = AMPLITUDE / 2 * 2 * PI * FREQUENCY * $cos(phase);
        slewn = -slewp;
    end

    initial begin : record
        integer file;
        string path;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "sndr: no +codes=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "sndr: cannot write %s", path);
        $fdisplay(file, "# frequency %.9e rate %.9e", FREQUENCY, RATE);
        repeat (RECORD) begin
            @(posedge eoc);
            #1 $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $finish;
    end

endmodule
