ormtia gain law
* Transimpedance at 1 MHz for every code, dark, DC_EN = 1, TEST_EN = 0.
* Writes code and gain in dB to gainlaw.txt; measure.py gainlaw fits the line.
* The code changes by alter of the six code sources, so the chain is parsed once.
.param code=0 test_en=0 dc_en=1
.include ../spice/ormtia_afe.spice
.include chain.inc
.include codes.inc
Ipd 0 pd dc 0 ac 1

.control
shell rm -f gainlaw.txt
* each code's operating point starts from the junctions' guesses and plain Newton fails at
* every one before gmin stepping converges: go straight to gmin stepping (same figures to
* the last printed digit at tt, 2026-12-24)
option noopiter
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = $vsup * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 1e6 1e6
  let zt_db = db(abs(v(outp) - v(outn)))
  echo "$&code $&zt_db" >> gainlaw.txt
  if code = 0
    echo "zt_code0_dbohm = $&zt_db"
  end
  if code = 32
    echo "zt_code32_dbohm = $&zt_db"
  end
  if code = 63
    echo "zt_code63_dbohm = $&zt_db"
  end
  destroy all
  let code = code + 1
end
.endc
.end
