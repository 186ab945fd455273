// Reset test of the SAR sequencer: every output known and in the hold-off state under reset.
`timescale 1ns / 1ps
module reset_tb;

    localparam real PERIOD = 62.5;           // ns, 16 MHz
    localparam real HALF = PERIOD / 2;
    localparam int HOLD_CYCLES = 2;

    logic clk = 1'b0;
    logic rst_n;                             // unknown until power-up
    logic q;

    logic       smpt, smpb, den, p1u, p1d, eoc;
    logic [9:2] pa, pb, na, nb;
    logic [9:0] code;

    sar_ctrl dut (
        .clk, .rst_n, .q, .smpt, .smpb, .den, .pa, .pb, .na, .nb, .p1u, .p1d, .code, .eoc
    );

    wire [47:0] outputs = {smpt, smpb, den, pa, pb, na, nb, p1u, p1d, code, eoc};

    // CLOCK
    initial begin
        repeat (4000) #(HALF) clk = ~clk;
    end

    // CHECKS
    int failures = 0;
    logic [47:0] unknown_seen = '0;          // output bits found X or Z at any check

    task check(input string moment);
        logic [47:0] unknown;

        for (int bit_index = 0; bit_index < 48; bit_index++)
            unknown[bit_index] = outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz;
        if (unknown != '0) begin
            $display("UNKNOWN %s: outputs %b", moment, outputs);
            unknown_seen |= unknown;
        end

        if (smpt !== 1'b0 || smpb !== 1'b0 || den !== 1'b0) begin
            $display("FAIL %s: smpt %b smpb %b den %b, expected the hold-off state", moment,
                     smpt, smpb, den);
            failures++;
        end
    endtask

    // Reset is held over clock edges, then released in the middle of a low half cycle.
    task hold_and_release(input string label);
        #0.1 check($sformatf("%s, as reset is asserted", label));
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1 check($sformatf("%s, rising edge under reset", label));
            @(negedge clk);
            #1 check($sformatf("%s, falling edge under reset", label));
        end
        #9 rst_n = 1'b1;
        #0.1 check($sformatf("%s, as reset is released", label));
        #(HALF - 10.2) check($sformatf("%s, before the first rising edge", label));
    endtask

    // SEQUENCE
    initial begin : sequence_run
        int seed, count;
        string half_name;

        // Reset is asserted before the first clock edge. Icarus takes the else branch on an
        // unknown rst_n, which could clear a register that reset itself leaves unknown.
        q = 1'bx;
        #10 rst_n = 1'b0;
        hold_and_release("power-up");

        // A reset in each half of every cycle, with the comparator random or unknown before it.
        seed = 3;
        for (int position = 0; position < 32; position++) begin
            for (int cycle = 0; cycle <= position / 2; cycle++) begin
                @(posedge clk);
                if (position % 4 == 3) q = 1'bx;
                else q = $dist_uniform(seed, 0, 1);
                if (cycle < position / 2 || position % 2 == 1) @(negedge clk);
            end
            if (position % 2 == 1) begin
                #10;
                half_name = "low";
            end else begin
                #(PERIOD / 4);
                half_name = "high";
            end
            q = 1'bx;
            rst_n = 1'b0;
            hold_and_release($sformatf("reset in the %s half of c%0d", half_name, position / 2));
        end

        count = 0;
        for (int bit_index = 0; bit_index < 48; bit_index++)
            count += unknown_seen[bit_index];
        $display("unknown_outputs = %0d", count);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
