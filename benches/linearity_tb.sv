// Static transfer of the model: every code transition by bisection, noises off.
`timescale 1ns / 1ps
module linearity_tb;

    `include "model_frame.svh"

    localparam int HALVINGS = 14;
    localparam real LIMIT = 1.2;      // search bound, V differential, past full scale

    // The window starts 4 LSB either side of the ideal transition and widens until it
    // brackets the code, so that a large error is still measured.
    initial begin : search
        integer file, result;
        real low, high, middle, width;
        string path;

        if (!$value$plusargs("transitions=%s", path)) $fatal(1, "linearity: no +transitions=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "linearity: cannot write %s", path);

        for (int level = 1; level <= 1023; level++) begin
            width = 4 * LSB;
            forever begin
                low = (level - 512) * LSB - width;
                high = (level - 512) * LSB + width;
                if (low < -LIMIT) low = -LIMIT;
                if (high > LIMIT) high = LIMIT;
                convert(low, result);
                if (result < level) begin
                    convert(high, result);
                    if (result >= level) break;
                end
                if (low == -LIMIT && high == LIMIT) break;
                width = width * 4;
            end

            for (int step = 0; step < HALVINGS; step++) begin
                middle = (low + high) / 2;
                convert(middle, result);
                if (result >= level)
                    high = middle;
                else
                    low = middle;
            end
            $fdisplay(file, "%0d %.12e", level, (low + high) / 2 / LSB);
        end

        $fclose(file);
        $finish;
    end

endmodule
