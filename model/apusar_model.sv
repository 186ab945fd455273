// Real-number model of the apusar macro: the analog equations around the SAR sequencer itself.
`timescale 1ns / 1ps
module apusar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  real        vinp,          // input pins, V
    input  real        vinn,
    input  real        slewp,         // their slopes, V/s
    input  real        slewn,
    input  real        vdd,
    output logic       q,
    output logic       smpt,
    output logic       smpb,
    output logic       den,
    output logic       aen,
    output logic [9:2] pa,
    output logic [9:2] pb,
    output logic [9:2] na,
    output logic [9:2] nb,
    output logic       p1u,
    output logic       p1d,
    output logic [9:0] code,
    output logic       eoc,
    output real        residue        // vtp - vtn, V
);

    // PARAMETERS
    // Design values. A file named by +model_params=FILE replaces any of them with the figures
    // that the corner's benches measured, one "name index value" line each.
    real vrefp  = 1.4;
    real vrefn  = 0.4;
    real vcm    = 0.9;
    real cp [0:16];                   // group capacitance to the top plate, F, by bottom-plate index
    real cn [0:16];
    real cpar_p = 0.0;                // top plate to fixed nodes, F
    real cpar_n = 0.0;
    real tau_p [0:2];                 // tracking lag tau0 + tau1 (v - vcm) + tau2 (v - vcm)^2, s
    real tau_n [0:2];
    real tau_vdd = 0.0;               // its supply slope, s/V
    real vdd_fit = 1.8;               // supply of the fits
    real offset = 0.0;                // comparator, decides high when vtp - vtn + offset > 0, V
    real offset_vdd = 0.0;            // its supply slope, V/V
    real sigma_ktc = 0.0;             // sampled top-plate noise, differential, V rms (estimate)
    real sigma_cmp = 0.0;             // comparator input noise, V rms (estimate)
    integer seed = 1;

    initial begin : load
        string path, name;
        integer file, index, count;
        real value;

        for (int k = 0; k <= 16; k++) begin
            cp[k] = (k == 0 ? 2 : 2.0 ** ((k + 1) / 2 - 1)) * 9.25e-15;
            cn[k] = cp[k];
        end
        for (int k = 0; k <= 2; k++) begin
            tau_p[k] = 0.0;
            tau_n[k] = 0.0;
        end

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", name, index, value);
                if (count != 3) $fatal(1, "model: unreadable line in %s", path);
                // an if chain, because Icarus cannot take a case on strings
                if (name == "vrefp") vrefp = value;
                else if (name == "vrefn") vrefn = value;
                else if (name == "vcm") vcm = value;
                else if (name == "cp") cp[index] = value;
                else if (name == "cn") cn[index] = value;
                else if (name == "cpar_p") cpar_p = value;
                else if (name == "cpar_n") cpar_n = value;
                else if (name == "tau_p") tau_p[index] = value;
                else if (name == "tau_n") tau_n[index] = value;
                else if (name == "tau_vdd") tau_vdd = value;
                else if (name == "vdd_fit") vdd_fit = value;
                else if (name == "offset") offset = value;
                else if (name == "offset_vdd") offset_vdd = value;
                else if (name == "sigma_ktc") sigma_ktc = value;
                else if (name == "sigma_cmp") sigma_cmp = value;
                else if (name == "seed") seed = $rtoi(value);
                else $fatal(1, "model: unknown parameter %s in %s", name, path);
            end
            $fclose(file);
        end

        if ($test$plusargs("noiseless")) begin
            sigma_ktc = 0.0;
            sigma_cmp = 0.0;
        end
    end

    // SEQUENCER
    sar_ctrl sequencer (
        .clk, .rst_n, .start, .pd, .q, .smpt, .smpb, .den, .aen, .pa, .pb, .na, .nb, .p1u, .p1d,
        .code, .eoc
    );

    // SAMPLING
    // The bottom plates lag the pins by the switch's time constant, which moves with the input
    // and the boost capacitor's supply.
    function automatic real lag(input real tau0, tau1, tau2, v, supply);
        return tau0 + tau1 * (v - vcm) + tau2 * (v - vcm) ** 2 + tau_vdd * (supply - vdd_fit);
    endfunction

    real vsp = 0.9, vsn = 0.9;        // sampled inputs, V
    real ktc = 0.0;                   // sampled differential noise, V

    always @(negedge smpt) begin
        vsp = vinp - lag(tau_p[0], tau_p[1], tau_p[2], vinp, vdd) * slewp;
        vsn = vinn - lag(tau_n[0], tau_n[1], tau_n[2], vinn, vdd) * slewn;
        ktc = sigma_ktc * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    end

    // CHARGE REDISTRIBUTION
    // Group k's bottom plate is at the driven level once den is high; the top plates hold the
    // charge of the sampling instant.
    function automatic real level(input logic high);
        return high ? vrefp : vrefn;
    endfunction

    real vbp [0:16], vbn [0:16];
    real vtp = 0.9, vtn = 0.9;

    always @* begin
        for (int bit_step = 9; bit_step >= 2; bit_step--) begin
            vbp[2 * bit_step - 2] = level(pa[bit_step]);
            vbp[2 * bit_step - 3] = level(pb[bit_step]);
            vbn[2 * bit_step - 2] = level(na[bit_step]);
            vbn[2 * bit_step - 3] = level(nb[bit_step]);
        end
        vbp[0] = p1u ? vrefp : p1d ? vrefn : vcm;
        vbn[0] = vcm;
    end

    always @* begin
        real moved_p, moved_n, total_p, total_n;
        moved_p = 0.0;
        moved_n = 0.0;
        total_p = cpar_p;
        total_n = cpar_n;
        for (int k = 0; k <= 16; k++) begin
            moved_p += cp[k] * (vbp[k] - vsp);
            moved_n += cn[k] * (vbn[k] - vsn);
            total_p += cp[k];
            total_n += cn[k];
        end
        vtp = den ? vcm + moved_p / total_p + ktc / 2 : vcm;
        vtn = den ? vcm + moved_n / total_n - ktc / 2 : vcm;
        residue = vtp - vtn;
    end

    // COMPARATOR
    // aen gates the comparator's clock. The comparator is held in reset with the sequencer, so
    // that it draws no noise before the sequencer's first rising edge. Its noise is drawn at
    // every rising edge while the core is powered, whether or not aen is high, so that a seed
    // gives the same draws with the bias gated between conversions; q takes it only while aen
    // is high.
    always @(posedge clk or negedge sequencer.sync_rst_n) begin
        real noise;
        if (!sequencer.sync_rst_n) begin
            q <= 1'b0;
        end else if (sequencer.powered) begin
            noise = sigma_cmp * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
            if (aen)
                q <= residue + offset + offset_vdd * (vdd - vdd_fit) + noise > 0.0;
        end
    end

endmodule
