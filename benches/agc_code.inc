* AGC CODE
* The code an AGC settles to: the 1 MHz transimpedance nearest to 200 mV peak-to-peak for
* 80 uA, found by bisection over the code sources (the gain rises with code), then set.
* Every operating point of the chain goes to gmin stepping after plain Newton fails: noopiter
* goes there at once (the same figures at tt, 2026-12-24)
option noopiter
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all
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
