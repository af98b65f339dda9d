ormtia overload recovery at maximum gain, five pulses
* Code 63, dark, DC_EN = 1, settled from the op. Into IPD, 1 ns edges: 150 uA at 2 us, 1 mA at
* 14 us, 500 uA at 26 us, 300 uA at 38 us (each 100 ns), 300 uA for 1 us at 50 us.
* 12 us apart: past the hold (1.3-1.6 us) and its forced run (5.5-7 us), with the mean-current
* loop settled (the 150 uA pulse, the one the loop must work off, comes first).
* recovery_ns_X: from pulse X's end until OUTP - OUTN stays within 10 mV (5 % of the AGC's 200 mV
* target swing) of its mean over the 1 us before the pulse; recovery_ns is the 1 mA pulse's.
* Settled before each pulse: drift_mv_X, OUTP - OUTN over that 1 us less its mean over the 1 us
* before the first pulse (what the VGA offset loop still carries); armed_X, the hold's ARMED node
* at the pulse's start (1 = may fire); hold_X, the hold fired in the 2 us after the pulse's start
* (1) or not (0). dvc_mv_X: the integrator's voltage 3 us after pulse X's end less its value
* before. hold_us, run_us: the hold and its forced run after the 1 mA pulse (ARMED rising ends
* the run). resid_mv: REF - tia OUT before the first pulse, the loop's settled input offset.
* Step: 20 ns at most. At tt (2026-12-24) against 1 ns the figures moved by 5 ns (150 uA, of a
* 1320 ns margin), 0.7 ns (300 uA for 1 us) and <= 0.01 ns (the others); 5 ns gave the same.
.param code=63 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0 pwl(0 0 2u 0 2.001u 150u 2.1u 150u 2.101u 0
+ 14u 0 14.001u 1m 14.1u 1m 14.101u 0
+ 26u 0 26.001u 500u 26.1u 500u 26.101u 0
+ 38u 0 38.001u 300u 38.1u 300u 38.101u 0
+ 50u 0 50.001u 300u 51u 300u 51.001u 0)

.control
* the sparse solver: KLU was no faster on this deck at tt (95 s against 86 s, 2026-12-24)
option sparse
save v(outp) v(outn) v(xafe.tia_out) v(xafe.ref) v(xafe.xdcoc.vc) v(xafe.xdcoc.hold) v(xafe.xdcoc.armed)
tran 2n 60u 0 20n
let vd = v(outp) - v(outn)
meas tran vbase avg vd from=1u to=1.99u
meas tran ref0 find v(xafe.ref) at=1.99u
meas tran out0 find v(xafe.tia_out) at=1.99u
let resid_mv = (ref0 - out0)*1000
* pulse 150u
meas tran v0_150u avg vd from=1u to=1.99u
let dv_150u = abs(vd - v0_150u)
meas tran tl_150u when dv_150u=0.01 fall=last from=2.101u to=13.99u
let recovery_ns_150u = (tl_150u - 2.101u)*1e9
let drift_mv_150u = (v0_150u - vbase)*1000
meas tran a_150u find v(xafe.xdcoc.armed) at=2u
let armed_150u = a_150u gt 0.9
meas tran h_150u max v(xafe.xdcoc.hold) from=2u to=4u
let hold_150u = h_150u gt 0.9
meas tran vcb_150u find v(xafe.xdcoc.vc) at=1.99u
meas tran vca_150u find v(xafe.xdcoc.vc) at=5.101u
let dvc_mv_150u = (vca_150u - vcb_150u)*1000
* pulse 1000u
meas tran v0_1000u avg vd from=13u to=13.99u
let dv_1000u = abs(vd - v0_1000u)
meas tran tl_1000u when dv_1000u=0.01 fall=last from=14.101u to=25.99u
let recovery_ns_1000u = (tl_1000u - 14.101u)*1e9
let drift_mv_1000u = (v0_1000u - vbase)*1000
meas tran a_1000u find v(xafe.xdcoc.armed) at=14u
let armed_1000u = a_1000u gt 0.9
meas tran h_1000u max v(xafe.xdcoc.hold) from=14u to=16u
let hold_1000u = h_1000u gt 0.9
meas tran vcb_1000u find v(xafe.xdcoc.vc) at=13.99u
meas tran vca_1000u find v(xafe.xdcoc.vc) at=17.101u
let dvc_mv_1000u = (vca_1000u - vcb_1000u)*1000
* pulse 500u
meas tran v0_500u avg vd from=25u to=25.99u
let dv_500u = abs(vd - v0_500u)
meas tran tl_500u when dv_500u=0.01 fall=last from=26.101u to=37.99u
let recovery_ns_500u = (tl_500u - 26.101u)*1e9
let drift_mv_500u = (v0_500u - vbase)*1000
meas tran a_500u find v(xafe.xdcoc.armed) at=26u
let armed_500u = a_500u gt 0.9
meas tran h_500u max v(xafe.xdcoc.hold) from=26u to=28u
let hold_500u = h_500u gt 0.9
meas tran vcb_500u find v(xafe.xdcoc.vc) at=25.99u
meas tran vca_500u find v(xafe.xdcoc.vc) at=29.101u
let dvc_mv_500u = (vca_500u - vcb_500u)*1000
* pulse 300u
meas tran v0_300u avg vd from=37u to=37.99u
let dv_300u = abs(vd - v0_300u)
meas tran tl_300u when dv_300u=0.01 fall=last from=38.101u to=49.99u
let recovery_ns_300u = (tl_300u - 38.101u)*1e9
let drift_mv_300u = (v0_300u - vbase)*1000
meas tran a_300u find v(xafe.xdcoc.armed) at=38u
let armed_300u = a_300u gt 0.9
meas tran h_300u max v(xafe.xdcoc.hold) from=38u to=40u
let hold_300u = h_300u gt 0.9
meas tran vcb_300u find v(xafe.xdcoc.vc) at=37.99u
meas tran vca_300u find v(xafe.xdcoc.vc) at=41.101u
let dvc_mv_300u = (vca_300u - vcb_300u)*1000
* pulse 300u_1us
meas tran v0_300u_1us avg vd from=49u to=49.99u
let dv_300u_1us = abs(vd - v0_300u_1us)
meas tran tl_300u_1us when dv_300u_1us=0.01 fall=last from=51.001u to=59.99u
let recovery_ns_300u_1us = (tl_300u_1us - 51.001u)*1e9
let drift_mv_300u_1us = (v0_300u_1us - vbase)*1000
meas tran a_300u_1us find v(xafe.xdcoc.armed) at=50u
let armed_300u_1us = a_300u_1us gt 0.9
meas tran h_300u_1us max v(xafe.xdcoc.hold) from=50u to=52u
let hold_300u_1us = h_300u_1us gt 0.9
meas tran vcb_300u_1us find v(xafe.xdcoc.vc) at=49.99u
meas tran vca_300u_1us find v(xafe.xdcoc.vc) at=54.001u
let dvc_mv_300u_1us = (vca_300u_1us - vcb_300u_1us)*1000
* hold and forced run, timed on the 1 mA pulse
meas tran thr when v(xafe.xdcoc.hold)=0.9 rise=1 from=14u
meas tran thf when v(xafe.xdcoc.hold)=0.9 fall=1 from=14u
meas tran tar when v(xafe.xdcoc.armed)=0.9 rise=1 from=14u
let hold_us = (thf - thr)*1e6
let run_us = (tar - thf)*1e6
let recovery_ns = recovery_ns_1000u
echo "recovery_ns = $&recovery_ns"
echo "resid_mv = $&resid_mv"
echo "hold_us = $&hold_us"
echo "run_us = $&run_us"
echo "recovery_ns_150u = $&recovery_ns_150u"
echo "drift_mv_150u = $&drift_mv_150u"
echo "armed_150u = $&armed_150u"
echo "hold_150u = $&hold_150u"
echo "dvc_mv_150u = $&dvc_mv_150u"
echo "recovery_ns_1000u = $&recovery_ns_1000u"
echo "drift_mv_1000u = $&drift_mv_1000u"
echo "armed_1000u = $&armed_1000u"
echo "hold_1000u = $&hold_1000u"
echo "dvc_mv_1000u = $&dvc_mv_1000u"
echo "recovery_ns_500u = $&recovery_ns_500u"
echo "drift_mv_500u = $&drift_mv_500u"
echo "armed_500u = $&armed_500u"
echo "hold_500u = $&hold_500u"
echo "dvc_mv_500u = $&dvc_mv_500u"
echo "recovery_ns_300u = $&recovery_ns_300u"
echo "drift_mv_300u = $&drift_mv_300u"
echo "armed_300u = $&armed_300u"
echo "hold_300u = $&hold_300u"
echo "dvc_mv_300u = $&dvc_mv_300u"
echo "recovery_ns_300u_1us = $&recovery_ns_300u_1us"
echo "drift_mv_300u_1us = $&drift_mv_300u_1us"
echo "armed_300u_1us = $&armed_300u_1us"
echo "hold_300u_1us = $&hold_300u_1us"
echo "dvc_mv_300u_1us = $&dvc_mv_300u_1us"
.endc
.end
