ormtia baseline wander: 32-bit runs inside the PRBS7 stream
* 400 Mb/s, 50 uA mean, 80 uA peak-to-peak, 100 ps edges, DC_EN = 1: one PRBS7 period, 32 ones,
* a period, 32 zeros, a period (tests/cases/prbs7_runs32_400mbps.inc). The mean-current loop
* sees the runs as a change of mean, and its droop closes the eye over the bits that follow.
* The code is the AGC's, found as in typ. measure.py eye --runs 32 folds OUTP - OUTN
* from 400 ns, so the eye holds the bits after both runs.
.param code=48 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
.include ../tests/cases/prbs7_runs32_400mbps.inc

.control
.include agc_code.inc

* Step: 200 ps at most; at tt (2026-12-24) the eye moved +0.15 mV (of a 70 mV margin) against 100 ps
save v(outp) v(outn)
tran 100p 1140n 0 200p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
