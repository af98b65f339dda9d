// ormtia_afe as equations: TIA, DAC, gain core, two VGA stages, buffer, mean-current loop, test current
// Ports as spice/ormtia_afe.spice. It carries the small-signal chain and the slow loop's DC, with no offset and no noise.
// Default parameters: benches/model_check.py fitted at tt (1.8 V, 27 C) on the extracted core.
`include "constants.vams"
`include "disciplines.vams"

module ormtia(VDD, VSS, IREF, IPD, OUTP, OUTN, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, TEST_EN, DC_EN);
    inout VDD, VSS, IREF, IPD, OUTP, OUTN;
    input CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, TEST_EN, DC_EN;
    electrical VDD, VSS, IREF, IPD, OUTP, OUTN, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, TEST_EN, DC_EN;

    // INTERNAL STATES
    electrical tia_x;      // REF - tia OUT, V
    electrical tia_y;      // its time derivative over 2 pi tia_f0, V
    electrical stage1;     // stage 1 OUTP - OUTN, V
    electrical stage2;     // stage 2 OUTP - OUTN, V
    electrical sink;       // mean-current sink, 1 V per sink_scale

    // REFERENCE (bias)
    parameter real iref_nominal = 10e-6 from (0:inf);      // A, reference every ratio below is taken at
    parameter real r_iref = 115e3 from (0:inf);            // ohm, IREF pin 1.15 V under VDD at 10 uA (bias: 1.05-1.22 V)

    // DAC (dac): ictrl = ilsb (code - code_mid), into the gain core
    parameter real ilsb = 1.0077e-6 from (0:inf);          // A, code sweep of bias, dac, gain_ctrl (IREF/10 a unit)
    parameter real code_mid = 31.634;                      // code of zero control current, same sweep
    parameter real v_logic = 0.02 from (0:inf);            // V, width of a smooth logic level about VDD/2

    // GAIN CORE (gain_ctrl): IC1,2 = ibias -/+ steer ictrl + ictrl^2/(8 i0), k = ibias/(4 i0)
    parameter real ibias = 21.827e-6 from (0:inf);         // A, least squares of IC1 and IC2 over the code sweep
    parameter real i0 = 9.7257e-6 from (0:inf);            // A, squarer current, same fit
    parameter real steer = 1.0006 from (0:inf);            // IC2 - IC1 over 2 ictrl, same fit

    // VGA STAGES (vga_stage): pair Ip = ratio tail_copy IC2 + i_fixed a side, load Il = ratio IC1 + i_fixed;
    // gain gm(Ip)/(gm(Il) + lambda (Ip + Il)), gm of the EKV interpolation
    parameter real stage_ratio = 10 from (0:inf);          // tail 20 IC2 over two sides, loads 10 IC1 (vga_stage)
    parameter real i_fixed = 40e-6 from [0:inf);           // A, fixed current a side from IB (vga_stage)
    parameter real slope = 1.3 from (0:inf);               // subthreshold slope factor the fits take
    parameter real stage1_ispec = 42.23e-6 from (0:inf);   // A, specific current of pair and loads, stage 1 AC at every code
    parameter real stage1_lambda = 0.3396 from [0:inf);    // 1/V, output conductance over node current, same fit
    parameter real stage1_tail_copy = 0.9707 from (0:inf); // tail over 20 IC2, same fit
    parameter real stage1_cout = 194.3e-15 from (0:inf);   // F, output node to ground, from both stages' poles at codes 0, 32, 63
    parameter real stage2_ispec = 48.86e-6 from (0:inf);   // A, as stage 1, stage 2 driven by stage 1
    parameter real stage2_lambda = 0.4211 from [0:inf);    // 1/V
    parameter real stage2_tail_copy = 0.9806 from (0:inf);
    parameter real stage2_cout = 199.5e-15 from (0:inf);   // F, same fit
    parameter real stage2_miller = 11.4e-15 from [0:inf);  // F, stage 2 pair's gate to drain, same fit

    // TIA (tia, tia_ref): REF - OUT = tia_z H(s) i, H of second order, with the photodiode of the benches
    parameter real tia_z = 828.1 from (0:inf);             // ohm, at 1 MHz (tia_ac circuit, dcoc and testgen on IPD)
    parameter real tia_f0 = 1.0758e9 from (0:inf);         // Hz, natural frequency, fitted to the tia_ac response
    parameter real tia_q = 0.7436 from (0:inf);            // quality factor, same fit
    parameter real tia_vout = 1.1679;                      // V, dark trip point, IN, OUT and REF (tia_ac)
    parameter real tia_rin = 1 from (0:inf);               // ohm, input resistance of the model, below the real ~100

    // BUFFER (outbuf): two followers into the bench's load
    parameter real buffer_gain = 0.9707 from (0:inf);      // (OUTP - OUTN)/(INP - INN) at code 32
    parameter real buffer_f = 2.3045e9 from (0:inf);       // Hz, its pole with buffer_cload on each output
    parameter real buffer_cload = 200e-15 from (0:inf);    // F, load the pole was taken with
    parameter real out_cm = 0.4815;                        // V, output common mode at code 32

    // MEAN-CURRENT LOOP (dcoc): integrator of REF - OUT into a sink on IPD, standing source, reset when DC_EN = 0
    parameter real dcoc_fu = 37e3 from (0:inf);            // Hz, loop unity gain (dcoc_loop, 5 uA of light, tt)
    parameter real stand_ratio = 1 from [0:inf);           // standing source over IREF, 10 uA
    parameter real sink_max = 260e-6 from (0:inf);         // A, largest sink current
    parameter real sink_scale = 100e-6 from (0:inf);       // A per volt of the sink node
    parameter real t_reset = 20e-9 from (0:inf);           // s, integrator discharge with DC_EN = 0

    // TEST CURRENT (testgen) and SUPPLY
    parameter real test_ratio = 2 from [0:inf);            // test current over IREF, 20 uA into IPD
    parameter real idd = 8.3e-3 from [0:inf);              // A, supply current (supply bench, tt)

    real vdd, scale, code, ictrl, ic1, ic2;
    real ip1, il1, gm_pair1, g_out1, ip2, il2, gm_pair2, g_out2;
    real w0, inet, enable, test, ki, isink, r_out, vt;

    // gm of one device at current i: EKV interpolation, 2 i/(n Vt) in weak inversion, sqrt law in strong
    analog function real gm_ekv;
        input i, ispec, n, vt;
        real i, ispec, n, vt;
        gm_ekv = 2 * i / (n * vt * (1 + sqrt(1 + 4 * i / ispec)));
    endfunction

    // smooth logic level: 0 below VDD/2, 1 above
    analog function real level;
        input v, vdd, width;
        real v, vdd, width, a;
        begin
            a = (vdd / 2 - v) / width;
            if (a > 40) a = 40;
            if (a < -40) a = -40;
            level = 1 / (1 + exp(a));
        end
    endfunction

    // softplus clamp to [0, top], edges of one width
    analog function real clamp;
        input x, top, width;
        real x, top, width, low, high;
        begin
            low = x / width;
            high = (x - top) / width;
            low = (low > 40) ? low : ln(1 + exp(low));
            high = (high > 40) ? high : ln(1 + exp(high));
            clamp = width * (low - high);
        end
    endfunction

    analog begin
        vt = $vt;
        vdd = V(VDD, VSS);

        // REFERENCE
        I(VDD, IREF) <+ V(VDD, IREF) / r_iref;
        scale = V(VDD, IREF) / (r_iref * iref_nominal);
        if (scale < 1e-3) scale = 1e-3;

        // DAC
        code = level(V(CODE0, VSS), vdd, v_logic) + 2 * level(V(CODE1, VSS), vdd, v_logic)
             + 4 * level(V(CODE2, VSS), vdd, v_logic) + 8 * level(V(CODE3, VSS), vdd, v_logic)
             + 16 * level(V(CODE4, VSS), vdd, v_logic) + 32 * level(V(CODE5, VSS), vdd, v_logic);
        ictrl = scale * ilsb * (code - code_mid);

        // GAIN CORE
        ic1 = scale * ibias - steer * ictrl + ictrl * ictrl / (8 * scale * i0);
        ic2 = scale * ibias + steer * ictrl + ictrl * ictrl / (8 * scale * i0);

        // TIA
        w0 = 2 * `M_PI * tia_f0;
        inet = (V(IPD, VSS) - tia_vout) / tia_rin;
        I(IPD, VSS) <+ inet;
        I(tia_x) <+ V(tia_y) - ddt(V(tia_x)) / w0;
        I(tia_y) <+ ddt(V(tia_y)) / w0 + V(tia_y) / tia_q + V(tia_x) - tia_z * inet;

        // STAGE 1, INP = REF, INN = tia OUT
        ip1 = stage_ratio * stage1_tail_copy * ic2 + scale * i_fixed;
        il1 = stage_ratio * ic1 + scale * i_fixed;
        gm_pair1 = gm_ekv(ip1, stage1_ispec, slope, vt);
        g_out1 = gm_ekv(il1, stage1_ispec, slope, vt) + stage1_lambda * (ip1 + il1);
        I(stage1) <+ g_out1 * V(stage1) - gm_pair1 * V(tia_x);
        I(stage1) <+ stage1_cout * ddt(V(stage1));
        I(stage1) <+ stage2_miller * ddt(V(stage1) + V(stage2));

        // STAGE 2
        ip2 = stage_ratio * stage2_tail_copy * ic2 + scale * i_fixed;
        il2 = stage_ratio * ic1 + scale * i_fixed;
        gm_pair2 = gm_ekv(ip2, stage2_ispec, slope, vt);
        g_out2 = gm_ekv(il2, stage2_ispec, slope, vt) + stage2_lambda * (ip2 + il2);
        I(stage2) <+ g_out2 * V(stage2) - gm_pair2 * V(stage1);
        I(stage2) <+ stage2_cout * ddt(V(stage2));
        I(stage2) <+ stage2_miller * ddt(V(stage2) + V(stage1));

        // BUFFER
        r_out = 1 / (2 * `M_PI * buffer_f * buffer_cload);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - out_cm - buffer_gain * V(stage2) / 2) / r_out;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - out_cm + buffer_gain * V(stage2) / 2) / r_out;

        // MEAN-CURRENT LOOP
        // The small leak keeps the DC matrix regular while the sink sits at a clamp.
        enable = level(V(DC_EN, VSS), vdd, v_logic);
        ki = 2 * `M_PI * dcoc_fu / tia_z;
        I(sink) <+ ddt(V(sink)) - enable * ki * V(tia_x) / sink_scale + (1 - enable) * V(sink) / t_reset;
        I(sink) <+ 1e-6 * V(sink);
        isink = sink_scale * clamp(V(sink), sink_max / sink_scale, 0.01);
        I(IPD, VSS) <+ isink;
        I(VDD, IPD) <+ enable * scale * stand_ratio * iref_nominal;

        // TEST CURRENT
        test = level(V(TEST_EN, VSS), vdd, v_logic);
        I(VDD, IPD) <+ test * scale * test_ratio * iref_nominal;

        // SUPPLY
        I(VDD, VSS) <+ scale * idd;
    end
endmodule
