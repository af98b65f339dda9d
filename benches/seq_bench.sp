ormtia sequencer self-checking bench with the Verilog-A model
* tb/seq_bench.sh runs it in its folder, next to ormtia_seq_check.so (the sequencer and its
* checker, Verilator) and ormtia.osdi (model/ormtia.va). The checker counts each output that
* differs from the specification on a clock edge; this deck adds the counts of STEP pulses and
* DONE rises against the scenario's, and the test-mode readings of the three full sequences
* (on less the mean of the two offs, over 20 uA) against the model's 1 MHz transimpedance.
.param vdd = 1.8
.temp 27
.include ../model/ormtia_afe.spice
.include chain.inc
Ipd 0 pd dc 0 ac 1

* SCENARIO
* Clock edges at 10 ns + k 20 ns; every other input moves half a cycle away from an edge.
*   0.04 us     reset released, AGC_CODE = 37
*   0.30 us     TEST rises: sequence A, whole; TEST falls after DONE at 8.6 us
*   9.0 us      AGC_CODE = 13
*   9.4 us      TEST rises: sequence B, dropped at 12.3 us in its fifth half-step (test current on)
*   13.3 us     TEST rises: sequence C, low for 4 cycles at 14.9 us in its third half-step
*   14.98 us    TEST raised again: sequence D, whole; a 5 ns dip between edges at 18 us
*               is not sampled; TEST falls after DONE at 23.3 us
*   23.9 us     TEST rises: sequence E, RST_N low 26.9-27.0 us in its fifth half-step
*   27.0 us     released with TEST high: sequence F, whole; TEST falls after DONE at 35.4 us
*   35.8 us     AGC_CODE = 50
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd} 26900n {vdd} 26900.1n 0 27000n 0 27000.1n {vdd})
Vtest test 0 pwl(0 0 300n 0 300.1n {vdd} 8600n {vdd} 8600.1n 0
+ 9400n 0 9400.1n {vdd} 12300n {vdd} 12300.1n 0
+ 13300n 0 13300.1n {vdd} 14900n {vdd} 14900.1n 0 14980n 0 14980.1n {vdd}
+ 18000n {vdd} 18000.1n 0 18005n 0 18005.1n {vdd} 23300n {vdd} 23300.1n 0
+ 23900n 0 23900.1n {vdd} 35400n {vdd} 35400.1n 0)
Va5 a5 0 pwl(0 {vdd} 9000n {vdd} 9000.1n 0 35800n 0 35800.1n {vdd})
Va4 a4 0 pwl(0 0 35800n 0 35800.1n {vdd})
Va3 a3 0 pwl(0 0 9000n 0 9000.1n {vdd})
Va2 a2 0 pwl(0 {vdd} 35800n {vdd} 35800.1n 0)
Va1 a1 0 pwl(0 0 35800n 0 35800.1n {vdd})
Va0 a0 0 pwl(0 {vdd} 35800n {vdd} 35800.1n 0)

* SEQUENCER AND CHECKER
.model seq_check d_cosim simulation="./ormtia_seq_check.so" delay=100p
.model to_logic adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
Ain [clk rst_n test a0 a1 a2 a3 a4 a5] [dclk drst dtest da0 da1 da2 da3 da4 da5] to_logic
Aseq [da5 da4 da3 da2 da1 da0 dtest drst dclk]
+ [df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+ ddone dbusy dsid3 dsid2 dsid1 dsid0 dstep dden dten
+ dc5 dc4 dc3 dc2 dc1 dc0] seq_check
Aout [dc0 dc1 dc2 dc3 dc4 dc5 dten dden dstep dbusy ddone]
+ [q0 q1 q2 q3 q4 q5 qten qden step busy done] to_level
Afail [df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15]
+ [f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15] to_level

* Selectors: 0 takes the sequencer, 1 the override sources (AC runs after the transient)
Vsel sel 0 0
Vo0 o0 0 0
Vo1 o1 0 0
Vo2 o2 0 0
Vo3 o3 0 0
Vo4 o4 0 0
Vo5 o5 0 0
Voden oden 0 {vdd}
Bc0 c0d 0 v = v(sel) > 0.5 ? v(o0) : v(q0)
Bc1 c1d 0 v = v(sel) > 0.5 ? v(o1) : v(q1)
Bc2 c2d 0 v = v(sel) > 0.5 ? v(o2) : v(q2)
Bc3 c3d 0 v = v(sel) > 0.5 ? v(o3) : v(q3)
Bc4 c4d 0 v = v(sel) > 0.5 ? v(o4) : v(q4)
Bc5 c5d 0 v = v(sel) > 0.5 ? v(o5) : v(q5)
Bten tend 0 v = v(sel) > 0.5 ? 0 : v(qten)
Bden dend 0 v = v(sel) > 0.5 ? v(oden) : v(qden)

.control
pre_osdi ormtia.osdi
* test codes, as the sequencer holds them
compose codes values 8 20 32 40
option reltol=1e-5
save vdd outp outn step busy done f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
tran 1n 36.4u 0 1n
let vsup = mean(v(vdd))

* CHECKER: its count at the end
let logic_failures = 0
let bit = 0
while bit < 16
  meas tran fbit find v(f$&bit) at=36.3u
  let logic_failures = logic_failures + 2^bit * floor(fbit / vsup + 0.5)
  let bit = bit + 1
end
echo "logic_failures = $&logic_failures"

* EVENTS: STEP pulses and DONE rises against the scenario's
* A 12, B 4, C 2, D 12, E 4, F 12 half-steps ended; A, D and F done
let points = length(time)
let high = v(step) gt vsup / 2
let rises = high[1, points - 1] gt high[0, points - 2]
let steps = floor(mean(rises) * length(rises) + 0.5)
let high = v(done) gt vsup / 2
let rises = high[1, points - 1] gt high[0, points - 2]
let dones = floor(mean(rises) * length(rises) + 0.5)
echo "steps = $&steps"
echo "dones = $&dones"
let event_failures = abs(steps - 46) + abs(dones - 3)
echo "event_failures = $&event_failures"

* READINGS: end of each half-step of the whole sequences A, D and F
* A STEP pulse missing fails that sequence's four readings (its measure keeps -1).
let vdiff = v(outp) - v(outn)
let starts = vector(3)
let starts[0] = 300n
let starts[1] = 14980n
let starts[2] = 27000n
let reading = vector(12)
let s = 0
while s < 3
  let t0 = starts[s]
  let vread = vector(13)
  let missing = 0
  let k = 1
  while k <= 12
    let tstep = -1
    meas tran tstep when v(step)=0.9 rise=$&k td=$&t0
    if tstep > t0
      let tread = tstep + 15n
      meas tran vk find vdiff at=$&tread
      let vread[k] = vk
    else
      let missing = 1
    end
    let k = k + 1
  end
  let i = 0
  while i < 4
    let n = 3 * i
    let reading[4 * s + i] = (vread[n + 2] - (vread[n + 1] + vread[n + 3]) / 2) / 20u
    if missing
      let reading[4 * s + i] = -1
    end
    let i = i + 1
  end
  let s = s + 1
end

* MODEL'S TRANSIMPEDANCE at the same codes, 1 MHz, DC_EN = 1, dark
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

* READINGS AGAINST IT: within the specification's 1 dB
let reading_failures = 0
let worst = 0
let s = 0
while s < 3
  let i = 0
  while i < 4
    let code = codes[i]
    let r = reading[4 * s + i]
    let z = zac[i]
    if r > 0
      let err = abs(db(r) - db(z))
    else
      let err = 99
    end
    echo "reading_ohm_{$&s}_code$&code = $&r"
    if err > 1
      let reading_failures = reading_failures + 1
    end
    if err > worst
      let worst = err
    end
    let i = i + 1
  end
  let s = s + 1
end
let i = 0
while i < 4
  let code = codes[i]
  let z = zac[i]
  echo "zac_ohm_code$&code = $&z"
  let i = i + 1
end
echo "err_db = $&worst"
echo "reading_failures = $&reading_failures"
let failures = logic_failures + event_failures + reading_failures
echo "failures = $&failures"
.endc
.end
