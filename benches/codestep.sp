ormtia gain-code steps under PRBS7
* 400 Mb/s PRBS7 as in typ (50 uA mean, 80 uA peak-to-peak), DC_EN = 1, the offset loop
* settled from the operating point. The code steps from code_a to code_b at 300 ns and
* back at 630 ns, all six bits together through the chain's 1 kohm inputs. Two records:
* one code (47, 48, 47; the AGC settles at 45-50) and thirty codes (47, 17, 47).
* measure.py codestep prints, for each step, the glitch (the largest peak-to-peak in the
* 100 ns after the step over the larger of the settled peak-to-peaks before and after it,
* in dB) and, for the one-code steps, the eye height over the 330 ns that follow each step.
.param code_a=47 code_b=48 test_en=0 dc_en=1
.param t1=300n t2=630n
.include ../spice/ormtia_afe.spice
.include chain.inc
.include ../tests/cases/prbs7_400mbps.inc

* CODE BITS: code_a, code_b from t1, code_a from t2
.param a0={floor(code_a/1)-2*floor(code_a/2)} b0={floor(code_b/1)-2*floor(code_b/2)}
.param a1={floor(code_a/2)-2*floor(code_a/4)} b1={floor(code_b/2)-2*floor(code_b/4)}
.param a2={floor(code_a/4)-2*floor(code_a/8)} b2={floor(code_b/4)-2*floor(code_b/8)}
.param a3={floor(code_a/8)-2*floor(code_a/16)} b3={floor(code_b/8)-2*floor(code_b/16)}
.param a4={floor(code_a/16)-2*floor(code_a/32)} b4={floor(code_b/16)-2*floor(code_b/32)}
.param a5={floor(code_a/32)-2*floor(code_a/64)} b5={floor(code_b/32)-2*floor(code_b/64)}
Vc0 c0d 0 pwl(0 {vdd*a0} {t1} {vdd*a0} {t1+100p} {vdd*b0} {t2} {vdd*b0} {t2+100p} {vdd*a0})
Vc1 c1d 0 pwl(0 {vdd*a1} {t1} {vdd*a1} {t1+100p} {vdd*b1} {t2} {vdd*b1} {t2+100p} {vdd*a1})
Vc2 c2d 0 pwl(0 {vdd*a2} {t1} {vdd*a2} {t1+100p} {vdd*b2} {t2} {vdd*b2} {t2+100p} {vdd*a2})
Vc3 c3d 0 pwl(0 {vdd*a3} {t1} {vdd*a3} {t1+100p} {vdd*b3} {t2} {vdd*b3} {t2+100p} {vdd*a3})
Vc4 c4d 0 pwl(0 {vdd*a4} {t1} {vdd*a4} {t1+100p} {vdd*b4} {t2} {vdd*b4} {t2+100p} {vdd*a4})
Vc5 c5d 0 pwl(0 {vdd*a5} {t1} {vdd*a5} {t1+100p} {vdd*b5} {t2} {vdd*b5} {t2+100p} {vdd*a5})
Vten tend 0 0
Vden dend 0 {vdd}

.control
* Step: 200 ps at most; at tt (2026-12-24) the eyes moved -0.16 and +0.08 mV (of 87 and 83 mV
* margins) against 100 ps
save v(outp) v(outn)
tran 100p 962n 0 200p
let vdiff = v(outp) - v(outn)
wrdata codestep_1.txt vdiff
alterparam code_b = 17
reset
save v(outp) v(outn)
tran 100p 962n 0 200p
let vdiff = v(outp) - v(outn)
wrdata codestep_30.txt vdiff
.endc
.end
