// Reset test of the SAR sequencer: every output known and in the hold-off state under reset.
`timescale 1ns / 1ps
module reset_tb;

    localparam real PERIOD = 62.5;           // ns, 16 MHz
    localparam real HALF = PERIOD / 2;
    localparam int HOLD_CYCLES = 2;
    localparam int WIDTH = 49;               // output bits

    logic clk = 1'b0;
    logic rst_n;                             // unknown until power-up
    logic start, pd;
    logic q;

    logic       smpt, smpb, den, aen, p1u, p1d, eoc;
    logic [9:2] pa, pb, na, nb;
    logic [9:0] code;

    sar_ctrl dut (
        .clk, .rst_n, .start, .pd, .q, .smpt, .smpb, .den, .aen, .pa, .pb, .na, .nb, .p1u, .p1d,
        .code, .eoc
    );

    wire [WIDTH - 1:0] outputs = {smpt, smpb, den, aen, pa, pb, na, nb, p1u, p1d, code, eoc};

    // CLOCK
    initial begin
        repeat (4000) #(HALF) clk = ~clk;
    end

    // CHECKS
    int failures = 0;
    logic [WIDTH - 1:0] unknown_seen = '0;   // output bits found X or Z at any check

    // Under reset, and until the synchroniser lets go, the core is powered in the hold-off state.
    task check(input string moment);
        logic [WIDTH - 1:0] unknown;

        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            unknown[bit_index] = outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz;
        if (unknown != '0) begin
            $display("UNKNOWN %s: outputs %b", moment, outputs);
            unknown_seen |= unknown;
        end

        if (smpt !== 1'b0 || smpb !== 1'b0 || den !== 1'b0 || aen !== 1'b1) begin
            $display("FAIL %s: smpt %b smpb %b den %b aen %b, expected the hold-off state with aen high",
                     moment, smpt, smpb, den, aen);
            failures++;
        end
    endtask

    // aen alone, at a clock edge out of reset.
    task check_aen(input logic expected, input string moment);
        if (aen !== expected) begin
            $display("FAIL %s: aen %b, expected %b", moment, aen, expected);
            failures++;
        end
    endtask

    // aen at every edge of a count of cycles, from the next rising edge
    task check_aen_cycles(input logic expected, input int cycles, input string what);
        for (int count = 0; count < cycles; count++) begin
            if (count > 0) begin
                @(negedge clk);
                #1 check_aen(expected, $sformatf("falling edge %0d %s", count - 1, what));
            end
            @(posedge clk);
            #1 check_aen(expected, $sformatf("rising edge %0d %s", count, what));
        end
    endtask

    // Reset is held over clock edges with start and pd unknown, then released in the middle of a
    // low half cycle. The synchroniser holds the logic until the second falling edge after the
    // release, and c0 may begin at the rising edge after it.
    task hold_and_release(input string label, input logic start_after, input logic pd_after);
        #0.1 check($sformatf("%s, as reset is asserted", label));
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1 check($sformatf("%s, rising edge under reset", label));
            @(negedge clk);
            #1 check($sformatf("%s, falling edge under reset", label));
        end
        #4 start = start_after;
        pd = pd_after;
        #5 rst_n = 1'b1;
        #0.1 check($sformatf("%s, as reset is released", label));
        repeat (2) begin
            @(posedge clk);
            #1 check($sformatf("%s, rising edge in the synchroniser", label));
            @(negedge clk);
            #1 check($sformatf("%s, falling edge in the synchroniser", label));
        end
        #(HALF - 1.1) check($sformatf("%s, before the first rising edge out of reset", label));
    endtask

    task assert_reset;
        q = 1'bx;
        start = 1'bx;
        pd = 1'bx;
        rst_n = 1'b0;
    endtask

    // SEQUENCE
    initial begin : sequence_run
        int seed, count;
        string half_name;

        // Reset is asserted before the first clock edge. Icarus takes the else branch on an
        // unknown rst_n, which could clear a register that reset itself leaves unknown.
        q = 1'bx;
        #10 assert_reset();
        hold_and_release("power-up", 1'b1, 1'b0);

        // A reset in each half of every cycle, with the comparator random or unknown before it.
        // The first conversion out of reset keeps aen high to the end of c14, and with start
        // still high aen falls at c15.
        seed = 3;
        for (int position = 0; position < 32; position++) begin
            for (int cycle = 0; cycle <= position / 2; cycle++) begin
                @(posedge clk);
                if (position % 4 == 3) q = 1'bx;
                else q = $dist_uniform(seed, 0, 1);
                #1 check_aen(cycle < 15, $sformatf("rising edge of c%0d out of reset", cycle));
                if (cycle < position / 2 || position % 2 == 1) begin
                    @(negedge clk);
                    #1 check_aen(cycle < 15, $sformatf("falling edge of c%0d out of reset", cycle));
                end
            end
            // reset 10 ns after a falling edge or a quarter cycle after a rising edge, check included
            if (position % 2 == 1) begin
                #9;
                half_name = "low";
            end else begin
                #(PERIOD / 4 - 1);
                half_name = "high";
            end
            assert_reset();
            hold_and_release($sformatf("reset in the %s half of c%0d", half_name, position / 2),
                             1'b1, 1'b0);
        end

        // A reset while idle, released into power-down, and a reset while powered down, which
        // must raise aen at once. start falls before the conversion out of the last reset has
        // read it, so aen stays high through that conversion and the idle cycles after it.
        start = 1'b0;
        q = 1'b0;
        check_aen_cycles(1'b1, 20, "after start falls");
        #6 assert_reset();
        hold_and_release("reset while idle", 1'b0, 1'b1);
        check_aen_cycles(1'b0, 8, "released into power-down");
        #20 assert_reset();
        hold_and_release("reset while powered down", 1'b0, 1'b0);

        count = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count += unknown_seen[bit_index];
        $display("unknown_outputs = %0d", count);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
