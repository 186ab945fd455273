// MODEL AROUND THE SEQUENCER
// Shared by the model's testbenches: clock, reset, the model and one conversion at a time.
localparam real LSB = 2.0 / 1024;
localparam real VCM = 0.9;

logic clk = 1'b0;
logic rst_n;
logic start = 1'b1, pd = 1'b0;
real vinp = VCM, vinn = VCM, slewp = 0.0, slewn = 0.0;
real vdd = 1.8;
logic q, smpt, smpb, den, aen, p1u, p1d, eoc;
logic [9:2] pa, pb, na, nb;
logic [9:0] code;
real residue;

apusar_model dut (
    .clk, .rst_n, .start, .pd, .vinp, .vinn, .slewp, .slewn, .vdd, .q, .smpt, .smpb, .den, .aen,
    .pa, .pb, .na, .nb, .p1u, .p1d, .code, .eoc, .residue
);

always #31.25 clk = ~clk;

// Reset is asserted at 1 ns and released between the first rising and falling edges. The
// synchroniser lets go at the second falling edge, 125 ns, and c0 of the first conversion
// begins at 156.25 ns.
initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    #1 rst_n = 1'b0;
    #44 rst_n = 1'b1;
end

// An input set here is sampled in the coming frame, whose code arrives with its eoc.
task automatic convert(input real vd, output int result);
    vinp = VCM + vd / 2;
    vinn = VCM - vd / 2;
    @(posedge eoc);
    #1 result = code;
endtask
