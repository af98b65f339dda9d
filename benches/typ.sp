ormtia typical run: PRBS7 eye
* 400 Mb/s PRBS7 photocurrent, 50 uA mean, 80 uA peak-to-peak, 100 ps edges,
* DC_EN = 1. The operating point holds the mean, so the offset loop starts
* settled. The code is the one an AGC would settle to: the 1 MHz
* transimpedance nearest to 200 mV peak-to-peak for 80 uA (agc_code.inc). measure.py eye
* folds OUTP - OUTN after 400 ns. load_min_pct is the smallest current of any VGA
* load over the same window, in % of its own mean there (a load near cut-off loses the
* eye); load_min_start_pct covers the whole record, with the first bits after the quiet
* start, while the CMFB takes up the loads' rise in mean current under data.
* Load currents come from twins of the load held at each load's own Vgs (VDD to the
* stage output), since the extracted netlist renumbers the stage's devices.
.param code=32 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
.include ../tests/cases/prbs7_400mbps.inc
.include twins.inc

* LOAD TWINS
E11 s11 0 xafe.s1p 0 1
E12 s12 0 xafe.s1n 0 1
E21 s21 0 xafe.s2p 0 1
E22 s22 0 xafe.s2n 0 1
V11 vdd d11 0
V12 vdd d12 0
V21 vdd d21 0
V22 vdd d22 0
XT11 d11 s11 load_twin
XT12 d12 s12 load_twin
XT21 d21 s21 load_twin
XT22 d22 s22 load_twin

.control
.include agc_code.inc

* Step: 200 ps at most. At tt (2026-12-24) against 100 ps: eye height +0.18 mV (of a 71 mV margin),
* about zero +0.29 mV, width unchanged, least load current -0.6 % (of 12.9)
save v(outp) v(outn) i(V11) i(V12) i(V21) i(V22)
tran 100p 962n 0 200p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
let l11 = i(V11)
let l12 = i(V12)
let l21 = i(V21)
let l22 = i(V22)
let starts = vector(4)
let starts[0] = vecmin(l11) / mean(l11)
let starts[1] = vecmin(l12) / mean(l12)
let starts[2] = vecmin(l21) / mean(l21)
let starts[3] = vecmin(l22) / mean(l22)
let load_min_start_pct = 100 * vecmin(starts)
echo "load_min_start_pct = $&load_min_start_pct"
let shares = vector(4)
meas tran low11 min l11 from=400n to=962n
meas tran avg11 avg l11 from=400n to=962n
meas tran low12 min l12 from=400n to=962n
meas tran avg12 avg l12 from=400n to=962n
meas tran low21 min l21 from=400n to=962n
meas tran avg21 avg l21 from=400n to=962n
meas tran low22 min l22 from=400n to=962n
meas tran avg22 avg l22 from=400n to=962n
let shares[0] = low11 / avg11
let shares[1] = low12 / avg12
let shares[2] = low21 / avg21
let shares[3] = low22 / avg22
let load_min_pct = 100 * vecmin(shares)
echo "load_min_pct = $&load_min_pct"
.endc
.end
