ormtia overload hold under the largest normal data, and acquisition from dark
* Data: the 400 Mb/s PRBS7 of tests/cases (50 uA mean, 80 uA peak-to-peak) scaled by 5 to the
* largest normal light, 250 uA mean with 400 uA peak-to-peak (ones 200 uA beyond the mean), DC_EN = 1,
* the loop settled by the op at the mean, 962 ns (three PRBS7 periods). At code 0 and at code 28, the
* AGC's code for that level (the 1 MHz transimpedance nearest 200 mV / 400 uA = 500 ohm: 719 ohm at
* code 32 less 3.2 dB at 0.77 dB a code). holds_code0, holds_agc: rising edges of the hold (0 required);
* peak_mv_code0, peak_agc_mv: the largest REF - GN (the trigger's input) under the data; its trip sits
* at ~0.2 V (~250 uA of light). drift_mv_*: REF - tia OUT averaged over the last PRBS7 period less
* over the first (the loop stays settled). gear_*: dcoc's acquisition gear on at any time under
* the data (1) or not (0); window_mv_*: the largest |FP - FN| of vga_offset's window filter, whose
* window (~10 mV) turns the gear on.
* Acquisition: dark, settled, then 200 uA of mean light in 1 ns at 5 us, at codes 0 and 63.
* Steps: 200 ps at most under data, 100 ns in the acquisitions. At tt (2026-12-24) against 100 ps
* and 20 ns: peaks -0.04 mV (of a ~60 mV margin to the trip), drifts +0.08 mV, acquisition
* times unchanged to 1 ns.
* acquire_us_code0, acquire_us_code63: from the step until REF - tia OUT stays within 2 mV of 0.
.param code=0 test_en=0 dc_en=1 kdata=5 astep=0
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc

* PRBS7 stimulus as stored, its current read by VDATA, scaled into pd
.subckt prbs7 pd
.include ../tests/cases/prbs7_400mbps.inc
.ends
XDATA pdata prbs7
VDATA pdata 0 0
FDATA 0 pd VDATA {kdata}
* light step for the acquisition runs
ISTEP 0 pd dc 0 pwl(0 0 5u 0 5.001u {astep})

.control
save v(xafe.ref) v(xafe.tia_out) v(xafe.xdcoc.gn) v(xafe.xdcoc.hold) v(xafe.xdcoc.gear)
+ v(xafe.xvoc.fp) v(xafe.xvoc.fn)
* DATA, CODE 0
tran 50p 962n 0 200p
let tr = v(xafe.ref) - v(xafe.xdcoc.gn)
meas tran pk0 max tr
let peak_mv_code0 = pk0*1000
let hb = v(xafe.xdcoc.hold) gt 0.9
let nn = length(hb) - 1
let mm = nn - 1
let rises = (hb[1,$&nn] - hb[0,$&mm]) gt 0.5
let holds_code0 = mean(rises)*length(rises) + hb[0]
let ro = v(xafe.ref) - v(xafe.tia_out)
meas tran r1 avg ro from=10n to=327.5n
meas tran r3 avg ro from=644.5n to=962n
let drift_mv_code0 = (r3 - r1)*1000
echo "holds_code0 = $&holds_code0"
echo "peak_mv_code0 = $&peak_mv_code0"
echo "drift_mv_code0 = $&drift_mv_code0"
let gb = v(xafe.xdcoc.gear) gt 0.9
let gear_code0 = vecmax(gb)
let wd = abs(v(xafe.xvoc.fp) - v(xafe.xvoc.fn))*1000
let window_mv_code0 = vecmax(wd)
echo "gear_code0 = $&gear_code0"
echo "window_mv_code0 = $&window_mv_code0"
* DATA, AGC CODE
alterparam code=28
reset
tran 50p 962n 0 200p
let tr = v(xafe.ref) - v(xafe.xdcoc.gn)
meas tran pka max tr
let peak_mv_agc = pka*1000
let hb = v(xafe.xdcoc.hold) gt 0.9
let nn = length(hb) - 1
let mm = nn - 1
let rises = (hb[1,$&nn] - hb[0,$&mm]) gt 0.5
let holds_agc = mean(rises)*length(rises) + hb[0]
let ro = v(xafe.ref) - v(xafe.tia_out)
meas tran r1 avg ro from=10n to=327.5n
meas tran r3 avg ro from=644.5n to=962n
let drift_mv_agc = (r3 - r1)*1000
echo "holds_agc = $&holds_agc"
echo "peak_mv_agc = $&peak_mv_agc"
echo "drift_mv_agc = $&drift_mv_agc"
let gb = v(xafe.xdcoc.gear) gt 0.9
let gear_agc = vecmax(gb)
let wd = abs(v(xafe.xvoc.fp) - v(xafe.xvoc.fn))*1000
let window_mv_agc = vecmax(wd)
echo "gear_agc = $&gear_agc"
echo "window_mv_agc = $&window_mv_agc"
* ACQUISITION, CODE 0
alterparam code=0
alterparam kdata=0
alterparam astep=200u
reset
tran 2n 105u 0 100n
let ro = abs(v(xafe.ref) - v(xafe.tia_out))
meas tran ta0 when ro=2m fall=last from=5u
let acquire_us_code0 = (ta0 - 5u)*1e6
meas tran ra0 find ro at=104u
let acq_end_mv_code0 = ra0*1000
echo "acquire_us_code0 = $&acquire_us_code0"
echo "acq_end_mv_code0 = $&acq_end_mv_code0"
* ACQUISITION, CODE 63
alterparam code=63
reset
tran 2n 105u 0 100n
let ro = abs(v(xafe.ref) - v(xafe.tia_out))
meas tran ta63 when ro=2m fall=last from=5u
let acquire_us_code63 = (ta63 - 5u)*1e6
meas tran ra63 find ro at=104u
let acq_end_mv_code63 = ra63*1000
echo "acquire_us_code63 = $&acquire_us_code63"
echo "acq_end_mv_code63 = $&acq_end_mv_code63"
.endc
.end
