ormtia test mode with the sequencer
* TEST rises at 200 ns; the sequencer holds codes 8, 20, 32 and 40 for three
* half-steps each (test current off, on, off) with DC_EN = 0. A reading is
* OUTP - OUTN just before the end of the on half-step less the mean of the two
* off half-steps, over 20 uA. Then the 1 MHz AC transimpedance at the same
* codes (DC_EN = 1, dark). err_db is the largest |reading - AC| in dB.
.include ../spice/ormtia_afe.spice
.include chain.inc
.include sequencer.inc
Ipd 0 pd dc 0 ac 1

.control
* test codes, as the sequencer holds them
compose codes values 8 20 32 40
* reltol 1e-4, as every bench: against 1e-5 the error moved -0.001 dB at tt and +0.0015 dB at
* ss_cold (of a ~0.5 dB margin), 2026-12-24
tran 2n 8.3u
let vdiff = v(outp) - v(outn)
let vread = vector(13)
let k = 1
while k <= 12
  meas tran tstep when v(step)=0.9 rise=$&k
  let tread = tstep + 15n
  meas tran vk find vdiff at=$&tread
  let vread[k] = vk
  let vk_mv = 1e3 * vk
  echo "halfstep_mv_$&k = $&vk_mv"
  let k = k + 1
end

* Readings: on less the mean of the two offs, over 20 uA
let reading = vector(4)
let i = 0
while i < 4
  let n = 3 * i
  let reading[i] = (vread[n + 2] - (vread[n + 1] + vread[n + 3]) / 2) / 20u
  let code = codes[i]
  let r = reading[i]
  echo "reading_ohm_code$&code = $&r"
  let i = i + 1
end
* AC transimpedance at the same codes
let vsup = mean(v(vdd))
alter vsel dc = $&vsup
let zac = vector(4)
let i = 0
while i < 4
  let code = codes[i]
  let bit = 0
  while bit < 6
    let level = vsup * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vo$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 1e6 1e6
  let z = abs(v(outp) - v(outn))
  setplot tran1
  let zac[i] = ac1.z
  destroy ac1
  let i = i + 1
end

* Errors
let worst = 0
let i = 0
while i < 4
  let code = codes[i]
  let z = zac[i]
  let r = reading[i]
  echo "zac_ohm_code$&code = $&z"
  if r > 0
    let err = abs(db(r) - db(z))
  else
    let err = 99
  end
  echo "err_db_code$&code = $&err"
  if err > worst
    let worst = err
  end
  let i = i + 1
end
echo "err_db = $&worst"
.endc
.end
