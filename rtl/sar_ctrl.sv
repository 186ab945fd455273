// Sixteen-cycle successive-approximation sequencer for the apusar macro, converting on demand.
`timescale 1ns / 1ps
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,    // convert while high
    input  logic       pd,       // power the analog core down while idle
    input  logic       q,        // comparator, 1 when vtp > vtn
    output logic       smpt,     // top-plate switches
    output logic       smpb,     // bootstrapped input switches
    output logic       den,      // bottom-plate drivers enabled
    output logic       aen,      // analog core powered
    output logic [9:2] pa,       // bottom-plate drivers, 1 selects VREFP
    output logic [9:2] pb,
    output logic [9:2] na,
    output logic [9:2] nb,
    output logic       p1u,
    output logic       p1d,
    output logic [9:0] code,
    output logic       eoc
);

    localparam logic [3:0] LAST_CYCLE = 4'd15;

    logic [3:0] cycle;
    logic       track;           // cycles c0 to c3
    logic       sampled;         // set at the falling edge of c3
    logic [9:0] result;
    logic       begin_conversion;
    logic       powered;         // converting or idle with the core on
    logic       powered_next;
    logic       aen_next;

    // SYNCHRONISERS
    // rst_n asserts at once and is released through two falling-edge flops, so the registers of
    // both edges leave reset at least half a cycle before their next active edge. start and pd
    // pass two falling-edge flops each, and the rising edge reads them half a cycle later.
    logic reset_sync_stage1, reset_sync_stage2;
    logic start_sync_stage1, start_sync_stage2;
    logic pd_sync_stage1, pd_sync_stage2;
    logic sync_rst_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync_stage1 <= 1'b0;
            reset_sync_stage2 <= 1'b0;
            start_sync_stage1 <= 1'b0;
            start_sync_stage2 <= 1'b0;
            pd_sync_stage1    <= 1'b0;
            pd_sync_stage2    <= 1'b0;
        end else begin
            reset_sync_stage1 <= 1'b1;
            reset_sync_stage2 <= reset_sync_stage1;
            start_sync_stage1 <= start;
            start_sync_stage2 <= start_sync_stage1;
            pd_sync_stage1    <= pd;
            pd_sync_stage2    <= pd_sync_stage1;
        end
    end

    assign sync_rst_n = reset_sync_stage2;

    // RISING EDGE
    // The logic idles in c15. Power-down wins over start, and after power-down aen rises one
    // cycle before c0.
    assign begin_conversion = cycle == LAST_CYCLE && !pd_sync_stage2 && start_sync_stage2 && powered;

    always_comb begin
        powered_next = powered;
        if (cycle == LAST_CYCLE) begin
            if (pd_sync_stage2)
                powered_next = 1'b0;
            else if (start_sync_stage2)
                powered_next = 1'b1;
        end
    end

    // BIAS GATING
    // Between back-to-back conversions aen is low from the rising edge of c15 to the rising edge
    // of c3, cycles that make no decision. A conversion from idle or from the wake-up cycle keeps
    // aen high through c0 to c2. The end of c14 reads start and pd a cycle before c15 decides on
    // the next conversion: a start that falls between the two reads leaves aen low for c15 alone,
    // and one that rises between them begins a conversion with aen high throughout.
    always_comb begin
        if (cycle == 4'd14)
            aen_next = start_sync_stage2 && !pd_sync_stage2 ? 1'b0 : powered_next;
        else if (begin_conversion || cycle == 4'd0 || cycle == 4'd1)
            aen_next = aen;
        else
            aen_next = powered_next;
    end

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            cycle <= LAST_CYCLE;
            track <= 1'b0;
            powered <= 1'b1;
            aen   <= 1'b1;
            code  <= '0;
            eoc   <= 1'b0;
        end else begin
            if (cycle != LAST_CYCLE || begin_conversion)
                cycle <= cycle + 4'd1;
            track <= begin_conversion || (cycle < 4'd3);
            powered <= powered_next;
            aen   <= aen_next;

            if (cycle == 4'd14) begin
                code <= result;
                eoc  <= 1'b1;
            end else begin
                eoc  <= 1'b0;
            end
        end
    end

    // FALLING EDGE
    // A decision made at the rising edge of c5 + k is read here and moves
    // bit step 9 - k, so the array settles in the low half of the cycle.
    always_ff @(negedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            sampled <= 1'b0;
            den     <= 1'b0;
            pa      <= '1;
            pb      <= '0;
            na      <= '1;
            nb      <= '0;
            p1u     <= 1'b0;
            p1d     <= 1'b0;
            result  <= '0;
        end else begin
            case (cycle)
                4'd3: sampled <= 1'b1;
                4'd4: begin
                    sampled <= 1'b0;
                    den     <= 1'b1;
                    pa      <= '1;
                    pb      <= '0;
                    na      <= '1;
                    nb      <= '0;
                    p1u     <= 1'b0;
                    p1d     <= 1'b0;
                end
                4'd15: den <= 1'b0;
                default: ;
            endcase

            if (cycle >= 4'd5 && cycle <= 4'd14) begin
                result[4'd14 - cycle] <= ~q;
                if (cycle <= 4'd12) begin
                    pa[4'd14 - cycle] <= ~q;
                    pb[4'd14 - cycle] <= ~q;
                    na[4'd14 - cycle] <= q;
                    nb[4'd14 - cycle] <= q;
                end else if (cycle == 4'd13) begin
                    p1u <= ~q;
                    p1d <= q;
                end
            end
        end
    end

    // The two edges never move these together, so the gate cannot glitch.
    assign smpt = track & ~sampled;
    assign smpb = track;

endmodule
