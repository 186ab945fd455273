// Self-checking testbench of the SAR sequencer around the ideal, noiseless real-number model.
`timescale 1ns / 1ps
module logic_tb;

    localparam real PERIOD = 62.5;           // ns, 16 MHz
    localparam real HALF = PERIOD / 2;
    localparam real VCM = 0.9;
    localparam real LSB = 2.0 / 1024;
    localparam int RESET_CYCLES = 3;
    localparam int CYCLE_LIMIT = 40000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vinp = VCM;
    real vinn = VCM;
    real slope = 0.0;
    real supply = 1.8;

    logic       q, smpt, smpb, den, p1u, p1d, eoc;
    logic [9:2] pa, pb, na, nb;
    logic [9:0] code;
    real        residue;

    apusar_model dut (
        .clk, .rst_n, .vinp, .vinn, .slewp(slope), .slewn(slope), .vdd(supply),
        .q, .smpt, .smpb, .den, .pa, .pb, .na, .nb, .p1u, .p1d, .code, .eoc, .residue
    );

    // CLOCK
    // The clock stops after a fixed count of cycles, so a stalled stimulus ends the run
    // before the figures are printed.
    initial begin
        repeat (2 * CYCLE_LIMIT) #(HALF) clk = ~clk;
    end

    // INPUTS
    real differential [$];
    real common [$];

    task add_input(input real vd, input real common_mode);
        differential.push_back(vd);
        common.push_back(common_mode);
    endtask

    // Inputs at a code centre, or a quarter LSB inside it, stay clear of every threshold.
    task add_code(input int target, input real fraction);
        add_input((target - 512 + fraction) * LSB, VCM);
    endtask

    function automatic int ideal_code(input real vd);
        int value;
        value = $rtoi($floor(vd / LSB)) + 512;
        if (value < 0) value = 0;
        if (value > 1023) value = 1023;
        return value;
    endfunction

    task build_inputs;
        int seed;

        // range ends and clamping
        add_code(1023, 0.5);
        add_code(0, 0.5);
        add_input(1.1, VCM);
        add_input(-1.1, VCM);
        add_input(1.0 + 0.5 * LSB, VCM);
        add_input(-1.0 - 0.5 * LSB, VCM);
        add_code(1022, 0.5);
        add_code(1, 0.5);

        // both sides of every major transition
        for (int n = 1; n <= 9; n++)
            for (int boundary = 1 << n; boundary < 1024; boundary += 1 << n) begin
                add_code(boundary - 1, 0.5);
                add_code(boundary, 0.5);
            end

        // one bit away from either end
        for (int n = 0; n < 10; n++) begin
            add_code(1023 ^ (1 << n), 0.5);
            add_code(1 << n, 0.5);
        end

        // other common modes
        add_input(0.3, 1.0);
        add_input(-0.3, 0.8);
        add_input(0.5 * LSB, 0.95);
        add_input(-0.5 * LSB, 0.85);

        // random codes, fixed seed
        seed = 7;
        repeat (32) add_code($dist_uniform(seed, 0, 1023), 0.25 * $dist_uniform(seed, 1, 3));
    endtask

    // CHECKS
    int failures = 0;
    int conversion = -1;
    bit running = 1'b0;
    realtime start = 0.0;

    task fail(input string text);
        $display("FAIL conversion %0d: %s", conversion, text);
        failures++;
    endtask

    function automatic string edge_name(input bit low_half);
        if (low_half) return "falling";
        return "rising";
    endfunction

    task check_level(input string name, input logic value, input logic expected, input int cycle,
                     input bit low_half);
        if (value !== expected)
            fail($sformatf("%s is %b after the %s edge of c%0d, expected %b", name, value,
                           edge_name(low_half), cycle, expected));
    endtask

    // The code is held from the rising edge of c15, so a wrong code counts once.
    task check_cycle(input int cycle, input bit low_half, input logic [9:0] code_expected);
        logic smpt_expected, smpb_expected, den_expected;

        smpt_expected = cycle < 3 || (cycle == 3 && !low_half);
        smpb_expected = cycle <= 3;
        den_expected = (cycle == 4 && low_half) || (cycle >= 5 && cycle <= 14) ||
                       (cycle == 15 && !low_half);

        check_level("smpt", smpt, smpt_expected, cycle, low_half);
        check_level("smpb", smpb, smpb_expected, cycle, low_half);
        check_level("den", den, den_expected, cycle, low_half);
        check_level("eoc", eoc, cycle == 15, cycle, low_half);
        if (code !== code_expected)
            fail($sformatf("code is %0d after the %s edge of c%0d, expected %0d", code,
                           edge_name(low_half), cycle, code_expected));
    endtask

    task check_hold;
        if (pa !== 8'hff || pb !== 8'h00 || na !== 8'hff || nb !== 8'h00 || p1u !== 1'b0 ||
            p1d !== 1'b0)
            fail($sformatf("drivers pa %b pb %b na %b nb %b p1u %b p1d %b as den rises, expected the hold state",
                           pa, pb, na, nb, p1u, p1d));
    endtask

    // EDGES
    // Level checks after each clock edge miss a change in the middle of a half cycle, so every
    // change of a checked output must also fall on a clock edge.
    always @(smpt or smpb or den or eoc or code) begin
        real halves;
        if (running) begin
            halves = ($realtime - start) / HALF;
            if (halves - $floor(halves + 0.5) > 1.0e-4 || $floor(halves + 0.5) - halves > 1.0e-4)
                fail($sformatf("smpt %b smpb %b den %b eoc %b code %0d change at %.3f ns, between clock edges",
                               smpt, smpb, den, eoc, code, $realtime));
        end
    end

    // CONVERSIONS
    initial begin : stimulus
        logic [9:0] ideal, held;

        build_inputs();

        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        #10 rst_n = 1'b1;
        start = $realtime - 10 + HALF;
        running = 1'b1;

        held = '0;
        for (int index = 0; index < differential.size(); index++) begin
            conversion = index;
            ideal = ideal_code(differential[index]);
            for (int cycle = 0; cycle < 16; cycle++) begin
                @(posedge clk);
                #1;
                if (cycle == 0) begin
                    vinp = common[index] + differential[index] / 2;
                    vinn = common[index] - differential[index] / 2;
                end
                if (cycle == 15) begin
                    check_cycle(cycle, 1'b0, ideal);
                    held = code;
                end else begin
                    check_cycle(cycle, 1'b0, held);
                end

                @(negedge clk);
                #1;
                check_cycle(cycle, 1'b1, held);
                if (cycle == 4) check_hold();
            end
        end

        conversion = differential.size();
        @(posedge clk);
        #1;
        check_cycle(0, 1'b0, held);
        running = 1'b0;

        $display("conversions = %0d", differential.size());
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
