// Sixteen-cycle successive-approximation sequencer for the apusar macro.
`timescale 1ns / 1ps
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,        // comparator, 1 when vtp > vtn
    output logic       smpt,     // top-plate switches
    output logic       smpb,     // bootstrapped input switches
    output logic       den,      // bottom-plate drivers enabled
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

    // RISING EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= LAST_CYCLE;
            track <= 1'b0;
            code  <= '0;
            eoc   <= 1'b0;
        end else begin
            cycle <= cycle + 4'd1;
            track <= (cycle == LAST_CYCLE) || (cycle < 4'd3);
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
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
