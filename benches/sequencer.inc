* The test sequencer (Verilator through d_cosim) driving the chain's logic inputs.
* Each logic input passes a bench selector: 0 takes the sequencer, 1 the
* override source, for the AC runs after the transient (d_cosim runs once).
* Until 150 ns the chain sees the AGC code with DC_EN = 1 and TEST_EN = 0, as in
* use: the operating point is then the AGC's settled state, with the slow loops
* (VGA offset, mean current) at rest. Without it the operating point sees every
* d_cosim output at 0 (code 0, DC_EN = 0), and the sequencer drives CODE = 0 in
* reset, so the slow loops still held code 0's state when TEST rose.
* From 150 ns, where the sequencer holds the same levels, it drives the chain.
.model seq d_cosim simulation="$ROOT/build/cosim/ormtia_seq_cosim.so"
.model to_logic adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Clock 50 MHz, reset, TEST rising at 200 ns; AGC_CODE = 63
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
Vtest test 0 pwl(0 0 200n 0 200.1n {vdd})
Vpre pre 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Vagc agc 0 {vdd}
Ain [clk rst_n test agc agc agc agc agc agc] [dclk drst dtest da0 da1 da2 da3 da4 da5] to_logic
Aseq [da5 da4 da3 da2 da1 da0 dtest drst dclk] [ddone dbusy dsid3 dsid2 dsid1 dsid0 dstep dden dten dc5 dc4 dc3 dc2 dc1 dc0] seq
Aout [dc0 dc1 dc2 dc3 dc4 dc5 dten dden dstep] [q0 q1 q2 q3 q4 q5 qten qden step] to_level

* Selectors and override sources
Vsel sel 0 0
Vsel_ten sel_ten 0 0
Vo0 o0 0 0
Vo1 o1 0 0
Vo2 o2 0 0
Vo3 o3 0 0
Vo4 o4 0 0
Vo5 o5 0 0
Voten oten 0 0
Voden oden 0 {vdd}
Bc0 c0d 0 v = v(sel) > 0.5 ? v(o0) : (v(pre) > 0.5 ? v(agc) : v(q0))
Bc1 c1d 0 v = v(sel) > 0.5 ? v(o1) : (v(pre) > 0.5 ? v(agc) : v(q1))
Bc2 c2d 0 v = v(sel) > 0.5 ? v(o2) : (v(pre) > 0.5 ? v(agc) : v(q2))
Bc3 c3d 0 v = v(sel) > 0.5 ? v(o3) : (v(pre) > 0.5 ? v(agc) : v(q3))
Bc4 c4d 0 v = v(sel) > 0.5 ? v(o4) : (v(pre) > 0.5 ? v(agc) : v(q4))
Bc5 c5d 0 v = v(sel) > 0.5 ? v(o5) : (v(pre) > 0.5 ? v(agc) : v(q5))
Bten tend 0 v = v(sel_ten) > 0.5 ? v(oten) : (v(pre) > 0.5 ? 0 : v(qten))
Bden dend 0 v = v(sel) > 0.5 ? v(oden) : (v(pre) > 0.5 ? {vdd} : v(qden))
