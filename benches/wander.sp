ormtia baseline wander: 32-bit runs inside the PRBS7 stream
* 400 Mb/s, 50 uA mean, 80 uA peak-to-peak, 100 ps edges, DC_EN = 1: one PRBS7 period, 32 ones,
* a period, 32 zeros, a period (tests/cases/prbs7_runs32_400mbps.inc). The mean-current loop
* sees the runs as a change of mean, and its droop closes the eye over the bits that follow.
* The code is the AGC's, found as in typ (1 MHz transimpedance nearest 200 mV peak-to-peak
* for 80 uA) by a bisection over the code sources. measure.py eye --runs 32 folds OUTP - OUTN
* from 400 ns, so the eye holds the bits after both runs.
.param code=48 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
.include ../tests/cases/prbs7_runs32_400mbps.inc

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all

* AGC CODE: least code whose swing reaches 200 mV, or the one below it if that is nearer
let low = 0
let high = 63
let swing_high = 0
let swing_low = 0
let code = 0
while high - low > 1
  let code = floor((low + high) / 2)
  let bit = 0
  while bit < 6
    let level = $vsup * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 1e6 1e6
  let swing = 80u * abs(v(outp) - v(outn))
  if swing >= 0.2
    let const.high = code
    let const.swing_high = swing
  else
    let const.low = code
    let const.swing_low = swing
  end
  destroy all
end
if abs(swing_high - 0.2) <= abs(swing_low - 0.2)
  let best = high
else
  let best = low
end
echo "agc_code = $&best"
let bit = 0
while bit < 6
  let level = $vsup * (floor(best / 2^bit) - 2 * floor(best / 2^(bit + 1)))
  alter vc$&bit dc = $&level
  let bit = bit + 1
end

save v(outp) v(outn)
tran 10p 1140n 0 20p
let vdiff = v(outp) - v(outn)
wrdata eye.txt vdiff
.endc
.end
