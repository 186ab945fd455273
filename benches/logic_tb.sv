// Self-checking testbench of the SAR sequencer around the ideal, noiseless real-number model.
`timescale 1ns / 1ps
module logic_tb;

    localparam real PERIOD = 62.5;           // ns, 16 MHz
    localparam real HALF = PERIOD / 2;
    localparam real NEAR = 0.01;             // ns, a release just beside a clock edge
    localparam real VCM = 0.9;
    localparam real LSB = 2.0 / 1024;
    localparam int RESET_CYCLES = 3;
    localparam int IDLE_CYCLES = 24;
    localparam int CYCLE_LIMIT = 45000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b1;
    logic pd = 1'b0;
    real vinp = VCM;
    real vinn = VCM;
    real slope = 0.0;
    real supply = 1.8;

    logic       q, smpt, smpb, den, aen, p1u, p1d, eoc;
    logic [9:2] pa, pb, na, nb;
    logic [9:0] code;
    real        residue;

    apusar_model dut (
        .clk, .rst_n, .start, .pd, .vinp, .vinn, .slewp(slope), .slewn(slope), .vdd(supply),
        .q, .smpt, .smpb, .den, .aen, .pa, .pb, .na, .nb, .p1u, .p1d, .code, .eoc, .residue
    );

    // CLOCK
    // The clock stops after a fixed count of cycles, so a stalled stimulus ends the run
    // before the figures are printed. Its edges fall on multiples of HALF.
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
    int conversions = 0;
    string place = "reset";                  // names the failures
    bit running = 1'b0;
    logic [9:0] held = '0;                   // code expected between conversions

    task fail(input string text);
        $display("FAIL %s: %s", place, text);
        failures++;
    endtask

    function automatic string edge_name(input bit low_half);
        if (low_half) return "falling";
        return "rising";
    endfunction

    task check_level(input string name, input logic value, input logic expected, input string moment);
        if (value !== expected)
            fail($sformatf("%s is %b after %s, expected %b", name, value, moment, expected));
    endtask

    // The code is held from the rising edge of c15, so a wrong code counts once.
    task check_cycle(input int cycle, input bit low_half, input logic [9:0] code_expected,
                     input logic aen_expected);
        logic smpt_expected, smpb_expected, den_expected;
        string moment;

        smpt_expected = cycle < 3 || (cycle == 3 && !low_half);
        smpb_expected = cycle <= 3;
        den_expected = (cycle == 4 && low_half) || (cycle >= 5 && cycle <= 14) ||
                       (cycle == 15 && !low_half);
        moment = $sformatf("the %s edge of c%0d", edge_name(low_half), cycle);

        check_level("smpt", smpt, smpt_expected, moment);
        check_level("smpb", smpb, smpb_expected, moment);
        check_level("den", den, den_expected, moment);
        check_level("aen", aen, aen_expected, moment);
        check_level("eoc", eoc, cycle == 15, moment);
        if (code !== code_expected)
            fail($sformatf("code is %0d after %s, expected %0d", code, moment, code_expected));
    endtask

    task check_hold;
        if (pa !== 8'hff || pb !== 8'h00 || na !== 8'hff || nb !== 8'h00 || p1u !== 1'b0 ||
            p1d !== 1'b0)
            fail($sformatf("drivers pa %b pb %b na %b nb %b p1u %b p1d %b as den rises, expected the hold state",
                           pa, pb, na, nb, p1u, p1d));
    endtask

    // Idle is the hold-off state of c15 without eoc.
    task check_idle(input logic aen_expected, input string moment);
        check_level("smpt", smpt, 1'b0, moment);
        check_level("smpb", smpb, 1'b0, moment);
        check_level("den", den, 1'b0, moment);
        check_level("aen", aen, aen_expected, moment);
        check_level("eoc", eoc, 1'b0, moment);
        if (code !== held)
            fail($sformatf("code is %0d after %s, expected %0d", code, moment, held));
    endtask

    // EDGES
    // Level checks after each clock edge miss a change in the middle of a half cycle, so every
    // change of a checked output must also fall on a clock edge. Only reset may move them
    // between edges.
    always @(smpt or smpb or den or aen or eoc or code) begin
        real halves;
        if (running) begin
            halves = $realtime / HALF;
            if (halves - $floor(halves + 0.5) > 1.0e-4 || $floor(halves + 0.5) - halves > 1.0e-4)
                fail($sformatf("smpt %b smpb %b den %b aen %b eoc %b code %0d change at %.3f ns, between clock edges",
                               smpt, smpb, den, aen, eoc, code, $realtime));
        end
    end

    // STEPS
    int next_input = 0;

    // One whole conversion on the next input from the coming rising edge, which must begin c0,
    // or from the rising edge just passed. aen is high from c3 to c14; aen_head is its level
    // over c0 to c2 and aen_tail over c15.
    task convert(input logic aen_head, input logic aen_tail, input bit begun = 1'b0);
        logic [9:0] ideal;
        logic aen_expected;
        int index;

        index = next_input % differential.size();
        next_input++;
        ideal = ideal_code(differential[index]);
        for (int cycle = 0; cycle < 16; cycle++) begin
            if (cycle > 0 || !begun) begin
                @(posedge clk);
                #1;
            end
            if (cycle == 0) begin
                vinp = common[index] + differential[index] / 2;
                vinn = common[index] - differential[index] / 2;
            end
            if (cycle <= 2) aen_expected = aen_head;
            else if (cycle == 15) aen_expected = aen_tail;
            else aen_expected = 1'b1;
            if (cycle == 15) begin
                check_cycle(cycle, 1'b0, ideal, aen_expected);
                held = code;
            end else begin
                check_cycle(cycle, 1'b0, held, aen_expected);
            end

            @(negedge clk);
            #1;
            check_cycle(cycle, 1'b1, held, aen_expected);
            if (cycle == 4) check_hold();
        end
        conversions++;
    endtask

    // Idle half cycles from the coming edge of the given kind.
    task idle(input int halves, input logic aen_expected, input bit low_half = 1'b0);
        for (int count = 0; count < halves; count++) begin
            if (low_half) @(negedge clk);
            else @(posedge clk);
            #1 check_idle(aen_expected, $sformatf("the %s edge of idle half cycle %0d",
                                                 edge_name(low_half), count));
            low_half = !low_half;
        end
    endtask

    // A level change on start or pd at a delay after the coming falling edge, without waiting.
    // Seen with Icarus 13: two calls in a row both acted with the second call's arguments, so
    // two changes within one wait go in a fork of their own.
    typedef enum {START, PD} line_name;

    task automatic drive_after_falling(input line_name line, input logic value, input real delay);
        fork
            begin
                @(negedge clk);
                #(delay);
                if (line == START) start = value;
                else pd = value;
            end
        join_none
    endtask

    // Reset asserted asynchronously, held over two cycles in the hold-off state with aen high.
    task assert_reset(input real delay);
        #(delay);
        running = 1'b0;
        rst_n = 1'b0;
        held = '0;
        #0.1 running = 1'b1;
        check_idle(1'b1, "reset is asserted");
        idle(4, 1'b1);
    endtask

    // Back-to-back cycles from c0 up to the given count of rising edges, then reset at a delay
    // after the last of them, or from now with none.
    task reset_in_conversion(input int cycles, input real delay);
        real waited;
        waited = 0.0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (cycle > 0) begin
                @(negedge clk);
                #1 check_cycle(cycle - 1, 1'b1, held, cycle - 1 >= 3);
            end
            @(posedge clk);
            #1 check_cycle(cycle, 1'b0, held, cycle >= 3);
            waited = 1.0;
        end
        assert_reset(delay - waited);
    endtask

    // SCENARIOS
    // Conversion on demand and power-down follow the back-to-back set, each from a known
    // state. A change of start or pd a little after falling edge F is taken by the next falling
    // edge, reaches the second flop one cycle later, and the rising edge after that acts on it,
    // so five idle half cycles from F come first.
    real phases [8] = '{0.3, 8.1, 15.9, 23.7, 31.55, 39.4, 47.2, 55.0};

    task start_held_low;
        drive_after_falling(START, 1'b0, 5 * PERIOD + HALF + 13.7);
        place = "start dropped in c6, last conversion";
        convert(1'b0, 1'b1);
        place = "start held low, idle";
        idle(2 * IDLE_CYCLES, 1'b1);
    endtask

    task start_pulses;
        foreach (phases[k]) begin
            place = $sformatf("start pulsed %.2f ns after a falling edge", phases[k]);
            fork
                begin
                    @(negedge clk);
                    #(phases[k]) start = 1'b1;
                    #(PERIOD) start = 1'b0;
                end
            join_none
            idle(5, 1'b1, 1'b1);
            convert(1'b1, 1'b1);
            idle(2 * IDLE_CYCLES, 1'b1);
        end
    endtask

    // LATE START
    // Delays count from the falling edge of c0. The end of c14 reads start as it stood at the
    // falling edge of c13, and the end of c15 reads it as it stood at the falling edge of c14.
    // A fall before the first read ends the conversions with aen high through c15. A fall
    // between the reads stops the next conversion but leaves aen low for c15 alone, high again
    // from the first idle edge. A later fall lets one more conversion run, with aen low over its
    // c0 to c2 and high through its c15.
    real late_falls [6] = '{13 * PERIOD - 5.0, 13 * PERIOD + 5.0, 13 * PERIOD + 40.0,
                            14 * PERIOD + 5.0, 14 * PERIOD + 40.0, 15 * PERIOD + 20.0};

    task start_falls_late;
        string label;
        foreach (late_falls[k]) begin
            label = $sformatf("start falls %.2f ns after the falling edge of c0", late_falls[k]);
            place = {label, ", from idle"};
            drive_after_falling(START, 1'b1, 20.0);
            idle(5, 1'b1, 1'b1);
            convert(1'b1, 1'b0);

            place = {label, ", back to back"};
            drive_after_falling(START, 1'b0, late_falls[k]);
            if (late_falls[k] < 13 * PERIOD) begin
                convert(1'b0, 1'b1);
            end else if (late_falls[k] < 14 * PERIOD) begin
                convert(1'b0, 1'b0);
            end else begin
                convert(1'b0, 1'b0);
                place = {label, ", one more conversion"};
                convert(1'b0, 1'b1);
            end
            place = {label, ", idle"};
            idle(2 * IDLE_CYCLES, 1'b1);
        end
    endtask

    // A conversion from idle whose start falls in c3 and rises again late. A rise before the
    // first read keeps the conversions back to back, with aen low from c15 to c2. A rise between
    // the reads begins the next conversion at once with aen high throughout. A later rise leaves
    // one idle cycle before the next conversion, which keeps aen high throughout too.
    real late_rises [5] = '{13 * PERIOD - 5.0, 13 * PERIOD + 5.0, 13 * PERIOD + 40.0,
                            14 * PERIOD + 5.0, 14 * PERIOD + 40.0};

    task start_rises_late;
        string label;
        foreach (late_rises[k]) begin
            label = $sformatf("start rises again %.2f ns after the falling edge of c0", late_rises[k]);
            place = {label, ", first conversion"};
            drive_after_falling(START, 1'b1, 20.0);
            idle(5, 1'b1, 1'b1);
            fork
                begin
                    @(negedge clk);
                    #(3 * PERIOD + 5.0) start = 1'b0;
                    #(late_rises[k] - 3 * PERIOD - 5.0) start = 1'b1;
                end
            join_none
            if (late_rises[k] < 13 * PERIOD) begin
                convert(1'b1, 1'b0);
                place = {label, ", back to back"};
                drive_after_falling(START, 1'b0, 5 * PERIOD + 5.0);
                convert(1'b0, 1'b1);
            end else if (late_rises[k] < 14 * PERIOD) begin
                convert(1'b1, 1'b1);
                place = {label, ", next conversion at once"};
                drive_after_falling(START, 1'b0, 5 * PERIOD + 5.0);
                convert(1'b1, 1'b1);
            end else begin
                convert(1'b1, 1'b1);
                place = {label, ", idle cycle"};
                idle(2, 1'b1);
                place = {label, ", next conversion"};
                drive_after_falling(START, 1'b0, 5 * PERIOD + 5.0);
                convert(1'b1, 1'b1);
            end
            place = {label, ", idle"};
            idle(2 * IDLE_CYCLES, 1'b1);
        end
    endtask

    // POWER-DOWN
    // pd rises at a delay after the rising edge of the given cycle of the conversion that start
    // begins. That conversion ends and nothing converts until pd falls again. With pd read at
    // the end of c14, aen stays high through c15 and falls at its end; pd raised in c14 comes too
    // late for that read, so aen falls at the start of c15 as between back-to-back conversions.
    task power_down_in_conversion(input int cycle, input real delay, input logic aen_tail);
        string label;
        label = $sformatf("pd raised in c%0d", cycle);
        place = {label, ", first conversion"};
        drive_after_falling(START, 1'b1, 20.0);
        fork
            begin
                repeat (cycle + 4) @(posedge clk);
                #(delay) pd = 1'b1;
            end
        join_none
        idle(5, 1'b1, 1'b1);
        convert(1'b1, aen_tail);
        place = {label, ", powered down"};
        idle(2 * IDLE_CYCLES, 1'b0);

        place = {label, ", pd falls"};
        drive_after_falling(PD, 1'b0, 44.0);
        idle(5, 1'b0, 1'b1);
        place = {label, ", wake-up cycle"};
        idle(2, 1'b1);
        place = {label, ", first conversion after power-down"};
        drive_after_falling(START, 1'b0, 3 * PERIOD + 5.0);
        convert(1'b1, 1'b1);
        place = {label, ", start low"};
        idle(2 * IDLE_CYCLES, 1'b1);
    endtask

    // Power-down while idle, pd released with start low, then start alone wakes the core and
    // conversions follow back to back.
    task power_down_idle;
        place = "pd raised while idle";
        drive_after_falling(PD, 1'b1, 27.0);
        idle(5, 1'b1, 1'b1);
        idle(2 * IDLE_CYCLES, 1'b0);
        place = "pd low and start low after power-down";
        drive_after_falling(PD, 1'b0, 51.0);
        idle(2 * IDLE_CYCLES, 1'b0, 1'b1);
        place = "start after power-down";
        drive_after_falling(START, 1'b1, 9.0);
        idle(5, 1'b0, 1'b1);
        place = "start after power-down, wake-up cycle";
        idle(2, 1'b1);
        place = "start after power-down, first conversion";
        convert(1'b1, 1'b0);
        place = "start after power-down, back to back";
        convert(1'b0, 1'b0);
    endtask

    // RESET RELEASES
    // rst_n rises at an offset after a rising edge R, with start high throughout. The
    // synchroniser lets go at the second falling edge after the release, so c0 begins two
    // cycles after R if the release comes before R's falling edge and three cycles after R if
    // it comes after. A release exactly on the falling edge may take either.
    real releases [12] = '{0.0, NEAR, PERIOD / 8, PERIOD / 4, 3 * PERIOD / 8, HALF - NEAR,
                          HALF, HALF + NEAR, 5 * PERIOD / 8, 3 * PERIOD / 4,
                          7 * PERIOD / 8, PERIOD - NEAR};

    task reset_releases;
        foreach (releases[k]) begin
            place = $sformatf("reset released %.2f ns after a rising edge", releases[k]);
            reset_in_conversion((5 * k) % 16, 7.0 + 4.0 * (k % 6));
            @(posedge clk);
            fork
                #(releases[k]) rst_n = 1'b1;
            join_none
            #1 check_idle(1'b1, "the rising edge of the release");
            idle(3, 1'b1, 1'b1);
            if (releases[k] > HALF) begin
                idle(2, 1'b1);
                convert(1'b1, 1'b0);
            end else if (releases[k] == HALF) begin
                @(posedge clk);
                #1;
                if (smpb) begin
                    convert(1'b1, 1'b0, 1'b1);
                end else begin
                    check_idle(1'b1, "the rising edge two cycles after the release");
                    idle(1, 1'b1, 1'b1);
                    convert(1'b1, 1'b0);
                end
            end else begin
                convert(1'b1, 1'b0);
            end
        end
    endtask

    // RUN
    // The first conversion out of reset keeps aen high through c0 to c2, and every one after it
    // has aen low there.
    initial begin : stimulus
        build_inputs();

        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        #10 rst_n = 1'b1;
        running = 1'b1;
        place = "released from reset";
        idle(4, 1'b1);

        for (int index = 0; index < differential.size(); index++) begin
            place = $sformatf("conversion %0d", index);
            convert(index == 0, 1'b0);
        end

        start_held_low();
        start_pulses();
        start_falls_late();
        start_rises_late();
        power_down_in_conversion(1, 17.0, 1'b1);
        power_down_in_conversion(6, 40.0, 1'b1);
        power_down_in_conversion(14, 10.0, 1'b0);
        power_down_idle();
        reset_releases();
        running = 1'b0;

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
