// MODEL AROUND THE SEQUENCER
// Shared by the model's testbenches: clock, reset, the model and one conversion at a time.
localparam real LSB = 2.0 / 1024;
localparam real VCM = 0.9;

logic clk = 1'b0;
logic rst_n = 1'b0;
real vinp = VCM, vinn = VCM, slewp = 0.0, slewn = 0.0;
real vdd = 1.8;
logic q, smpt, smpb, den, p1u, p1d, eoc;
logic [9:2] pa, pb, na, nb;
logic [9:0] code;
real residue;

apusar_model dut (
    .clk, .rst_n, .vinp, .vinn, .slewp, .slewn, .vdd, .q, .smpt, .smpb, .den,
    .pa, .pb, .na, .nb, .p1u, .p1d, .code, .eoc, .residue
);

always #31.25 clk = ~clk;

// Reset holds over two rising edges and is released 31 ns before the next.
initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    #125 rst_n = 1'b1;
end

// An input set here is sampled in the coming frame, whose code arrives with its eoc.
task automatic convert(input real vd, output int result);
    vinp = VCM + vd / 2;
    vinn = VCM - vd / 2;
    @(posedge eoc);
    #1 result = code;
endtask
