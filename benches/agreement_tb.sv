// The eight stepped conversions of the transistor benches, in the model, noises off.
`timescale 1ns / 1ps
module agreement_tb;

    `include "model_frame.svh"

    int codes [8] = '{512, 998, 26, 767, 256, 640, 133, 885};

    initial begin : steps
        integer file, result;
        string path;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "agreement: no +codes=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "agreement: cannot write %s", path);
        foreach (codes[k]) begin
            convert((codes[k] - 512 + 0.5) * LSB, result);
            $fdisplay(file, "model %0d %0d %0d", k, codes[k], result);
        end
        $fclose(file);
        $finish;
    end

endmodule
