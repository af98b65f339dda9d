# Design failures

Each entry is a first try that failed, its cause and its fix, grouped by block. A figure
comes from the run that its entry or its section names. Where neither names one, it comes
from a `signoff sim` run of the named bench on the schematic while that fix was tried
(2026-12-22 for the sections from Whole chain to vga_stage, load margin during the PRBS7
eye). Later changes to other blocks were not re-run into these figures. The datasheet has the
current ones.

## Whole chain

- Test-mode bench with the sequencer in Icarus (d_cosim, ivlng). After the transient the AC
  runs for the reference transimpedance stopped with "This VVP simulation has already run and
  can not be reused", and an AC run before the transient broke the sequence. Fix: the
  sequencer is built with Verilator (ngspice vlnggen), so the AC runs can follow the
  transient. Bench selectors hand the logic inputs to fixed sources for those runs.
- First cut of the chain. THD at code 0 was -29.7 dBc at ff_cold (limit -30) and the test-mode
  error 1.16 dB at ss_cold (limit 1 dB). Cause: stage 1 and the steepness of the law. Fix: in
  vga_stage, second cut (IC2 capacitor, fixed current into pair and loads).
- Eye width read 500 ps at ss_hot_rlow with the eye wide open. Cause: the measurement folded
  the record at whole-bit lags and lost the part of the eye that crossed a bit boundary. Fix:
  one continuous delay axis over several bits, with interpolated zero crossings. A unit test
  places the eye on a bit boundary.
- Lead zero in the mean-current loop (75 kohm in series with the integrating capacitor). The
  loop gain levelled at ~0.35 above 125 kHz, so the 1 MHz transimpedance with the loop running
  rose ~4 % against the test-mode reading (loop off), and the test-mode error went to 1.17 dB
  at ss_cold. Fix: no lead zero. The sink-gate capacitor, cut from 10 to ~2 pF, moves the V-I
  pole instead (peaking below 1 MHz 0.55 dB at worst, noise 222 nA at ss_hot_rlow).
- Load margin of the design review's D2. Over the whole PRBS7 record the least load current
  fell to 4.8 % of its mean at ss_cold (15.5 % at tt), against the review's 20 %. Cause: all
  of it is the first data bit after the quiet start (see vga_stage, load margin during the
  PRBS7 eye). Open: the row now covers the eye's own window (after 400 ns, 28.9 % at worst),
  and the whole-record figure is printed beside it (load_min_start_pct). A receiver that must
  take its first bit from rest is not met.

## gain_ctrl

- Output mirrors as plain 40/1 PMOS diodes with 80/1 copies ran ~12 % high, and the fitted k
  came out 0.61. Cause: the copies sat 0.5 V further from VDD than their masters, and lvt PMOS
  at L = 1 has little output resistance. Fix: wide-swing cascodes at a fixed gate (pc) on
  masters and copies.
- Offset sinks of 1 uA each raised the fitted k to ~0.59. Cause: the weak squarer device
  carries ~1.3 uA at the ends of the law, not 0.8 uA (moderate inversion, Vov ~55 mV). Fix:
  offset sinks cut to 0.5 uA each. Fitted k is now 0.551-0.575 over tt, ss_hot, ss_cold and
  ff_cold.
- Master cascodes in triode on the low-current side (design, found in a review of the device
  comments). XP1C or XP2C, whichever carries 1.3-1.6 uA, sits at Vsd 28 mV against a Vdsat of
  64 mV at tt (codes 0 and 63), and 7-17 mV at ss_hot and ss_hot_rlow (operating points of the
  chain); that side's copy runs 1.2-6.6 % high, against 0.8 % at 31-34 uA. Cause: with the
  cascodes' gate at a fixed pc, a cascode's Vsd is Vsg(cascode) + Vsg(master) - Vsg(XPCD) and
  its master's is Vsg(XPCD) - Vsg(cascode), so the room given to the low end is taken from
  the high end. At tt the 33 uA master has 267 mV over a Vdsat of 175 mV, at ss_cold 212 over
  139 mV (scratch operating points of bias, dac and gain_ctrl, 2026-12-23); the 60 mV more
  that the low-end cascode needs at tt would leave the ss_cold master 13 mV. Not changed: the
  fitted law (k 0.55-0.57) and every gain-law row hold with it, since the fit takes in the
  error. A cascode gate that tracks the mirror current would free both ends; it is a change
  to the drawn cell that this release does not make.

## dac

- PMOS reference fed by an NMOS copy. The positive full scale ran 6-10 % high, and the
  crossing of codes 31 and 32 moved by up to 1.5 codes (code 32 negative at ss_cold). Cause:
  the NMOS copy sat ~0.5 V above the IB diode. A series diode under the PMOS diode got ss_cold
  wrong (-11 %). Fix: the 31.5 Ilsb sink is taken from the same PMOS gate as the
  binary sources and turned down by a 1:1 NMOS mirror. The crossing now rests on PMOS ratios,
  and the signs of codes 31 and 32 hold at all four corners run.
- pfet_01v8_lvt switches at L = 0.15 failed to load. Cause: the shortest lvt PMOS is 0.35 um.
  Fix: L = 0.35.
- The 45 dB stretch read 42.3 dB at worst with Ilsb = IREF/11 (signoff run of 2026-12-22,
  schematic). Cause: the fixed 40 uA a side that brought THD and the test mode in narrows each
  stage's range. Fix: the diode is 10 units, Ilsb = IREF/10, so u reaches +/-1.43. The range is
  45.6-47.0 dB at every corner with the core extracted (CI run of 7b1a647).
- The vga_stage block benches (vga_stage_op, vga_stage_ac, vga_stage_cm, vga_offset_loop) kept
  the IREF/11 law for their gain currents after that change, so at code 63 they fed 3.6 and
  60.8 uA where the chain has ~3.0 and 66 uA (found while fitting the model). Fix: Ictrl =
  (code - 31.5) IREF/10 in each. At the chain's currents load_current_code63 then read +5.06 %
  at ff_cold (limit 5 %, `signoff sim` of the five corners on 2026-12-23). The vga_offset
  mirror at L 16 in place of 8, the repair that the corner crossings had found, brings it to
  +4.47 %.

## tia

- Plain inverter with P/N sized for a trip point of ~1.12 V at tt. The trip point spread
  ~180 mV (0.99 V at ss_cold, 1.17 V at ff_cold) and left the 1.05-1.2 V window. Cause:
  supply, process and cold move it alike. Fix: a resistor-biased PMOS source feeds most of the
  NMOS current, so the trip point follows an NMOS Vgs at a resistor-set current, whose corner
  trend opposes the inverter's. Spread ~130 mV.
- Poly pull-up resistor from VDD to OUT. It gave the same compression but cut the bandwidth to
  ~0.7 GHz, because it loads the output. Fix: the PMOS source (high ro) in its place.
- First bias filter (190 kohm, 7 pF) let ~40 nA of its kT/C into the band. Fix: 1 Mohm and an
  lvt capacitor meant as ~30 pF, corner ~5 kHz, ~18 nA. Measured at its bias on 2026-12-23 (an
  AC run of the device alone at each corner's Vsg), the capacitor is 18.7-19.8 pF and the
  corner ~8 kHz. The noise rows are simulated with the device itself.
- First NMOS (24/0.25) gave ~58 nA of 1/f noise. Fix: 36/0.5 (3x the area), ~40 nA.
- Bias filter capacitor as a regular PMOS at Vsg ~0.9 V. Cause: under its threshold it is in
  depletion only. Fix: lvt PMOS, inverted.

## dcoc

- Regular-Vt PMOS mirrors needed ~1.2-1.5 V of Vsg at 1-10 uA and starved the integrator
  pair. Fix: lvt PMOS throughout.
- V-I converter with its zero at VC = 0. At the integrator's low rail (~60 mV, where its sink
  mirror leaves saturation) the sink took ~20 uA with only 5 uA of light. Fix: a 16:1 pair
  ratio puts the V-I zero ~0.1 V above VSS, so a resting VC sinks nothing. Start-up still
  settles in ~30 us.
- Degenerated sink alone, with no V-I loop. It could not keep the loop's unity gain in
  20-100 kHz. Cause: 1/gm at 5 uA (~7 kohm) against ~0.3 kohm at 200 uA, with only ~0.9 V for
  the degeneration. Fix: a regulated V-I converter, Isink = (VC - 0.1 V)/RS.

## testgen

- A 4/4 PMOS source left saturation at IOUT = 1.2 V and VDD = 1.71 V (-11 % at ss_hot). Fix:
  16/4 units, Vov ~0.15 V, -2.1 % at worst.

## dcoc, second cut (both directions)

- Sink alone. It could not correct a tia that sat above REF in the dark, because the loop
  stayed off, and stage 1 kept the tia/tia_ref mismatch (~3.5 mV sigma). Fix: a standing
  10 uA PMOS source into IPD, switched off with the sink when DC_EN = 0, so the dark sink runs
  at ~10 uA.
- Loop input offset. Once the loop corrects both ways, its own input offset becomes stage 1's.
  The L 4 mirrors and a 24/2 pair gave 2.2 mV sigma, and the deliberate 13/12 pair ratio added
  -2.9 mV. Fix: an equal pair at 48/4 behind 100 kohm and mirrors at L 8 with 4x the area,
  1.3 mV sigma.
- With the sink on in the dark, the chain noise at ss_hot_rlow rose from 194 to 330 nA. Cause:
  the V-I converter's mirror noise reached IPD through 1/RS. Fix: ~20 pF on the sink gate puts
  the V-I loop's dominant pole at ~0.5 MHz, 206 nA.
- The loop bench shared one REF among its five copies, and f_u read 135 kHz. Cause: the larger
  pair carried one copy's step into the others. Fix: a tia_ref per copy.

## tia_ref

- Its 5/1 bias diode (1/4 of the tia's) set ~2.5 mV of the 3.5 mV trip-point sigma. Fix: the
  tia's own 20/1 diode and RB, mirrored 1:5, 2.8 mV sigma (+75 uA).

## dcoc, third cut (phase margin)

- With the loop on in the dark, the chain's transimpedance peaked 1.7-2.7 dB below 1 MHz.
  Cause: the ~20 pF sink-gate capacitor set the V-I loop's pole at only ~0.1 MHz in the dark
  (MS at 10 uA, gm*RS ~ 0.9), two to three times f_u, so the phase kept falling past the
  crossover. Fix: ~75 kohm in series with CI (zero ~125 kHz) and the gate capacitor halved to
  ~10 pF. Peaking in the chain <= 0.2 dB, 1/|1 + T| <= 0.7 dB, noise at ss_hot_rlow 206 to
  212 nA. The zero was later taken out again because it left too much loop gain at 1 MHz (see
  Whole chain).

## vga_stage

- Pair and loads at the planned 0.42 V overdrive (W/L ~24). Stage 2's tail had no headroom at
  ss_cold. Cause: lvt devices at L 0.25 have Vth ~0.5 V, so Vgs,load + Vgs,pair reached
  ~1.6 V. Fix: W/L 96 (24/0.25) for pair and loads, with Vgs 0.64 + 0.81 V and 118 mV of tail
  margin at ss_cold.
- CMFB amplifier driving VG directly, with a narrow (0.66 um) PMOS mirror meant to set the
  level VG rests at. A false operating point held the loads off (outputs at 1.64 V). Cause:
  the narrow device's Vth put the mirror's Vsg at 1.2 V, and the sense pair went into triode.
  Fix: an lvt 4/1 mirror, a 20 uA follower to shift Y down to VG, and the compensation
  capacitor on Y.
- Replica sink and IC1 diode at L 1 gave +5 % on the replica. Cause: drain-induced error at
  3.6 uA (Vds 1.2 V against 0.5 V). Fix: diode and replica sink at 8/4. The sinks stay at L 1
  because their error goes into the PMOS sources, not into the loads.
- The kit's pw2dn diode on the well junctions. On REP it moved the replica current by +20 %,
  and transients stopped on "timestep too small". Cause: the model (rs = 9e-10 ohm divided by
  the area, with the area in um2) breaks KCL by ~0.5 uA per 12 um2 at high-impedance nodes in
  .op. Fix: each well junction is a capacitor whose value is the kit's pw2dn cj and cjsw at
  ~0.7 V of reverse bias, written in the kit's own cap-corner parameter so that it follows the
  corners. REP, a DC node, has none.

## vga_stage, second cut

- CMFB rang 42-51 % at code 63 at every corner. Cause: the loop gain scales with
  gm,source/gm,load, which peaks at code 63 (608 uA in the PMOS sources, 36 uA in the loads),
  and the 20 uA follower's pole at VG sat near the crossover. Fix: follower at 40 uA,
  compensation from 0.85 to 1.3 pF, and 40 uA more in each load (next entry). Overshoot at
  code 63 1.4-4.2 %.
- Chain THD -29.7 dBc at ff_cold. HD2 (-33 dBc) came from the tail mirror's gate. The tail's
  Cgd fed the single-ended input's common mode into IC2, a 7 kohm node at code 0, which
  modulated the tail at 50 MHz (HD2 was -42 dBc at 5 MHz, and -84 dBc with a balanced drive).
  Fix: 2.5 pF on IC2. HD3 (-34 dBc) came from the pair at 36 uA, in weak inversion at code 0.
  Fix: a fixed 40 uA a side from IB into pair and loads, THD -34.4 dBc at ff_cold. 20 uA gave
  -33.9 dBc but 1.14 dB of test-mode error at code 44, from the steeper law.
- Body of the pair to the tail, proposed to buy 0.1 V for a smaller W/L. Cause: it buys only
  25 mV, since the tail sits ~0.2 V above VSS. Pair and loads at W/L 48 (THD -34 dBc) left
  stage 2's tail 10 mV at ss_cold, code 63, and W/L 32 went into triode. Not kept: W/L 96
  stays, with the pair's own well.

## vga_stage, load current at ff_cold

- Load current -6.4 % (code 63) and -7.5 % (code 58) against 10 (IC1 + 4 uA) at ff_cold.
  Three causes, each worth a few %:
  1. The one-finger replica (W 2.4) sat in another width bin of the kit's corner models than
     the ten-finger load (W 24), 3.1 mV of Vth at ss and ff and 0 at tt.
  2. The 4 uA replica extra (W 4) sat in another bin than the bias diode (W 10), and at 1.2 V
     of Vds against 0.7 V, +8 %.
  3. The CMFB's mirror saw Y 0.2 V above CX, and the L 1 mirror turned that into 4 mV of
     offset, outputs above REP.

  Fix: replica W 9.6 (four fingers, four twins of the IC1 diode as its sink, 16 uA extra at
  W 16), a diode drop from REP to the extra's drain, the follower at W 24 in its own p-well so
  that Y rests at CX, and the mirror at 16/4. -2.8..+0.5 % at every corner.
- First try of the drop, an lvt 4/0.5 with its body to VSS, dropped 0.7 V and left the extra's
  drain below the bias diode (-6 % at ss_cold). Fix: W 16/0.25 with its body to its source
  drops ~0.55 V.
- Mirror L 4 (and L 2) put a pole on CX, and the common-mode step overshoots 13 % at code 63
  (was 3 %). Not repaired: 1.7 pF of compensation did not move it, and 13 % is inside the 20 %
  row.

## vga_stage, load margin during the PRBS7 eye

- Load margin 4.8 % (ss_cold), 7.4 % (ff_cold), 15.5 % (tt) against 20 %. Cause: stage 2's
  OUTP load at the first bit after rest. At rest the loads carry 10 (IC1 + 4 uA), ~138 uA at
  the AGC code, but under data the convexity of the diode loads raises their mean to ~192 uA
  through the CMFB, which needs ~10 ns. The first edge swings the pair ~130 uA before that, and
  the load falls to 9 uA. After 50 ns the least load is 28.5-42 % at every corner. Not fixed,
  for the trade-off in the next entry.
- Ways to raise the rest current at codes 41-47, estimated and not kept:
  - More fixed current (60-80 uA a side) moves the AGC code up and adds only 8-17 % to the
    load.
  - Load W/L 48 costs stage 2's tail ~100 mV at code 0 and ~20 mV at code 63, and stage 2's
    tail has only 12.8 mV to spare at ss_cold.
  - Pair W/L 48 (M = 2) adds ~37 % to the load at the AGC code (still ~16 % margin), but also
    3 dB a stage at code 0 (THD) and at code 44 (test step, err_db).
  - A faster CMFB cannot follow a 0.5 ns edge and keep its overshoot at code 63 under 20 %.

## vga_stage, review of the first cut

Figures from `signoff sim` runs of the named benches on the schematic, on 2026-12-23.

- IC1 sinks as 20/1 (ten 2/1 fingers) against an 8/4 diode. At code 0 the PMOS sources were
  cut off (0.24 % of the load current at tt), the loads ran 13 % short and the common-mode loop
  was open for codes 0-12 (vga_stage_op). Cause: the two lengths copy at 0.74-0.81 of the
  nominal 10, so the PMOS sources had nothing left to give. Fix: diode, replica sinks and
  output sinks all of one 4/2 finger, sinks at 12 IC1. The PMOS sources then keep
  10 IC2 + 2 IC1, 26 % of the load at code 0, and every load is within +/-2.3 % at codes 0-63
  at the five corners.
- Common-mode step read 0 % overshoot at code 0 with the loop open. Cause: the figure was
  clamped at 0. Fix: no clamp. The overshoot is taken after the return passes half the peak,
  and a residual 1 us after the step shows the loop alive (3 % of the peak at code 0, tt).
- CMFB compensation and tail-gate hold as MOS capacitors. Cause: in depletion they had a fifth
  and a half of their stated values. Fix: MIM capacitors, 0.30 pF and 2.48 pF. The CMFB's
  overshoot at code 63 is 13.5-14.0 % over the five corners.

## vga_stage, load current over mismatch

- The rows on the mean of each stage's two loads over 30 mismatch samples (vga_stage_op, the
  design review's D7) miss at both ends of the law in the CI run of 902756a on the extracted
  stage, -8.3 to +8.6 % at code 0 and -14.1 to +28.5 % at code 63 (limit +/-5 %). Without the
  twins' own draws (the same run with mult = 1e8 on each twin finger, in a copy of the tree)
  code 63 still reads -12.4 to +21.9 %, so the error is in the stage, not in the probe.
- Cause, from benches/cmfb_mismatch.py (one schematic stage, 30 samples at tt, run on
  2026-12-23). The CMFB holds the outputs' common mode at the replica load's voltage, so every
  millivolt of offset between the outputs' loads and the replica, or in the CMFB's sense pair,
  moves the load current by gm/I of a load at 76 uA, in weak inversion at code 63. With
  mismatch in one group only, the sigma of the error at code 63 is 7.6 % for the sense pair
  (2/1, four devices), 5.9 % for the replica load (9.6/0.25), 2.9 % for the loads themselves
  and 1.2 % or less for every other group.
- Attempt 1, sense pair 4/2 (four times the area). Sigma 6.3 % at code 63, -14.1 to +14.9 %,
  and -8.6 to +3.9 % at code 0. One stage's bandwidth at code 63 fell from 976 to 885 MHz.
- Attempt 2, attempt 1 with the replica at the load's size and current (ten fingers at
  10 (IC1 + 4 uA)). Sigma 5.2 %, -8.7 to +11.5 % at code 63 and -6.3 to +2.8 % at code 0,
  882 MHz. It costs 6 (IC1 + 4 uA) more a stage, 0.78 mA more for the two stages at code 0.
- Attempt 3, attempt 2 with the sense pair 8/4 (sixteen times the area). Sigma 4.8 %, -7.5 to
  +11.0 % at code 63 and -5.5 to +2.8 % at code 0, 631 MHz, under the stage-pole limit.
- Out of reach with this stage. The loads' own mismatch alone is 2.9 % sigma at code 63 on a
  +2.9 % mean, so 30 samples spread to ~+9 %, and halving it takes four times the load's area,
  whose capacitance sets the pole. Holding 5 % needs a CMFB that senses the load current
  rather than a replica's voltage, or a load current at code 63 far above 76 uA. Not kept:
  none of the attempts meets the row, and each costs bandwidth or current, so none is in the
  tree. Open: the rows stay unmet in the pending list with the tree's figures.

## VGA offset over mismatch

- First cut, 30 mismatch samples at tt (typ). Eye height held (152-167 mV), but the least load
  current under data fell to 6.6 % of its mean, and 7 samples were under 20 %. Cause: each
  stage's offset, amplified, splits stage 2's diode loads, and the load margin followed the
  output offset sample by sample (-41 to +34 mV). Twice the device area would cut the offset
  only by 1.4. Fix: a slow offset loop around the VGA (vga_offset), planned and reviewed before
  it was built. With it the same samples give 31.5 % or more.
- The loop's first reference diode, a regular-Vt PMOS at 40 uA, needs ~1.5 V of Vsg, so VR sat
  at 0.26 V and the integrator railed. Fix: lvt PMOS, 32/1, VR ~VDD - 0.68 V.
- Sense pair and mirror at L 2 and 4. The loop left 13 % of a step at code 32 (loop gain ~8).
  Cause: the OTA's gain was ~40. Fix: L 8 for both, 8.6 % at code 32, 3.3 % at code 48,
  1.4 % at 63.
- Sense tail as three 0.42/20 NMOS in series. The operating point failed at ss_cold (gmin and
  source stepping both failed) with the loop open or closed, and any other size solved. Fix:
  four 0.5/16 in series.
- Integrating capacitor to VSS. The design review (V4) showed that supply ripple above the
  loop's band would reach the output differentially, since VR follows VDD. Fix: the capacitor
  goes to VDD.

## Test mode at ss_cold

- Error of 0.9 dB at ss_cold (testmode, tt and ss_cold, before the dcoc repairs). Codes 8-32
  read ~0.5 dB low and code 44 0.9 dB. Cause: with the mean-current loop running, the 1 MHz
  reference rose 3 % (0.26 dB) over its loop-off value, from the loop's closed-loop peaking
  between 0.3 and 1 MHz. The test current was 2.1 % low at IPD = 1.2 V (0.18 dB). The rest
  came at code 44 alone. The test-current part is the next entry.
- Test current -2.1 % at IPD = 1.2 V at ss_cold (testgen_i). Cause: channel-length modulation
  of the 16/4 PMOS mirror. Fix: 32/8 units (same W/L), -1.27 % at ss_cold and +0.89 % at worst
  the other way (ff_cold, 0.9 V).

## Test mode over mismatch

- First record (`signoff sim` of testmode at tt, 10 samples, commit cb5af20). Samples 6 and 10
  read 2.19 and 1.58 dB (limit 1 dB), the others 0.09-0.71 dB. In the failing samples the off
  half-steps stand well away from zero and grow with the code (sample 6, 40 mV at code 44).
  The on half-step adds the 40 mV step on top, where stage 2's diode loads are far from linear.
  At code 44 a load carries ~150 uA, and by hand at gm/I ~15/V, 37 mV a side moves its current
  by about half. The reading then falls short of the 1 MHz gain, which runs with DC_EN = 1 and
  a settled VGA offset loop. Cause: the off level comes from offsets that no loop follows in
  the 8 us sequence. With DC_EN = 0 the mean-current loop drops its correction of the
  tia/tia_ref trip mismatch, and the VGA offset loop (about 1 kHz at code 32) keeps the
  correction it had for the AGC code while the code steps from 8 to 44.
- Attempt 1, kept: tia_ref's assist source on the tia's own filtered bias. tia_match over 30
  samples gave a trip-point sigma of 2.2 mV against 2.8 mV (3 sigma +/-6.5 mV). Testmode at tt
  over 10 samples (commit 60cacd0, 2026-12-23) has one miss, sample 9 at 1.68 dB (off level
  +33 mV at code 44, reading 1944 ohm against 2359 ohm at 1 MHz). The next is sample 4 at
  0.88 dB, and the others read 0.06-0.54 dB. It halves the misses and costs nothing, since
  tia_ref's diode and RB are gone.
- Attempt 2, not kept (scratch copy of 0c91da9): tia_ref at half the tia's width (same
  fingers, twice as many, ~0.6 mA more). tia_match over 30 samples gave a trip-point sigma of
  1.65 mV against 2.2 mV. Testmode at tt over 10 samples (2026-12-23): sample 9 still reads
  1.65 dB, with its off level at +32.8 mV at code 44 against +33.4 mV before, and the others
  0.06-0.83 dB. So the trip mismatch does not set that sample's off level. What is left is the
  VGA's own offset at each code against the correction that the VGA offset loop holds from the
  AGC code.
- Attempt 3, kept: the bench's state before TEST rises. Probing sample 9's transient (scratch
  copy of its run deck, 2026-12-23) showed the VGA offset loop's integrator at 0.993 V at
  150 ns, where the settled state at code 63 is 1.074 V, with 112 mV between stage 2's outputs.
  Cause: the bench's operating point saw every d_cosim output at 0 (code 0, DC_EN = 0), and
  the sequencer drives code 0 in reset, so the slow loops still held code 0's state when TEST
  rose at 200 ns; the sequence never started from the AGC code. The cause given above (the
  correction held from the AGC code) was wrong in that detail. Fix, in benches/sequencer.inc:
  until 150 ns the chain sees the AGC code (63) with DC_EN = 1 and TEST_EN = 0, so the
  operating point is the AGC's settled state, and the sequencer, which holds the same levels
  by then, takes over. Testmode at tt over 10 samples (`signoff sim`, 2026-12-23): every
  sample meets, 0.18-0.88 dB (sample 7 the worst, sample 9 0.65 dB); without mismatch
  0.48 dB, against 0.32 dB before.
- What is left is systematic: at code 44 the reading falls short by compression in stage 2
  (pair or loads: the sweep did not part them). A DC sweep of sample 9 at code 44 with the
  offset loop held (scratch deck, 2026-12-23) gives stage 2 12 % less output per uA at 20 uA
  than at 0 (4.30 against 4.88 mV per 2 uA), while the TIA stays linear and stage 1 within
  3 %; the plan expected under 0.3 dB.
- Condition found on the way: the reading depends on the code the AGC held before TEST rose.
  With the AGC code at 0 (sample 9, the same bench with AGC_CODE = 0, scratch run,
  2026-12-23) it reads 1.71 dB at code 44. Test mode turns the mean-current loop off, so it
  is a test of the dark receiver, where the AGC rests at code 63; the datasheet states the
  condition.
- 30 samples (`make mismatch` at commit 4b868dd, 2026-12-23): sample 24 reads 1.04 dB at code
  44 (limit 1 dB), the next 0.90, 0.88 and 0.84 dB (samples 15, 7 and 25). The spread sits
  on the 0.48 dB that compression takes at code 44 without mismatch.
- Attempt 4, kept: the sequence's fourth code is 40, not 44. The step at stage 2's output is
  then 3 dB smaller, and the plan's 0.3 dB of compression holds there. Scratch copies of the
  30-sample runs with the sequencer at code 40 (2026-12-23) read 0.33 dB without mismatch
  (0.48 before), sample 24 0.73 dB, sample 15 0.62 dB and sample 7 0.57 dB. The test now
  reads the law up to code 40 of 63. The planted sequencer fault moves to 44. The full
  30-sample run at commit fb162aa (`signoff sim` of testmode, 2026-12-23) reads 0.10-0.73 dB,
  every sample within the limit.

## dcoc, fourth cut (review repairs)

Figures from `signoff sim` runs of the named bench, or from scratch decks with the same corner
headers (marked scratch), made on 2026-12-23.

- V-I converter kept, with an lvt sink and lower RS (scratch loop and noise decks, v2). The
  design review's E4 headroom was met, but the V-I amplifier (follower, mirrors, bias sink)
  made 23 nA of the loop's 55 nA of noise at tt. Cause: its current noise reaches the sink
  amplified by 1 + 1/(gm RS) ~ 2.8 within the V-I loop's ~3 MHz bandwidth, and the follower's
  drain current enters VS at every frequency. The sink's own degenerated noise at the dark
  10 uA (~28 nA) is a floor either way. Fix: no V-I loop. VC drives a degenerated lvt sink
  directly (transconductance 0.17 mS dark, 0.44 mS at 260 uA).
- V-I phase margin by closed-loop inversion, T = H/(H0 - H) with H = Isink/VC, read 79/62 deg
  where a Middlebrook injection and an LC break at the sink gate both gave 88/81 deg (scratch,
  tt). Cause: feed-through and IPD's own AC voltage spoil H at MHz. Dropped with the V-I loop.
- Direct drive with a constant-current integrator tail. f_u at 5 uA spread 13.7-39 kHz over
  the corners, against 20-100 kHz (scratch, dcoc_loop copies). Cause: weak-inversion
  gm ~ 1/T, and the sink's transconductance at 15 uA as well. Fix: the tail from a
  beta-multiplier (constant gm, ~ln4/RB). dcoc_loop f_u is now 28-45 kHz at 5 uA and
  55-80 kHz at 200 uA.
- Ratioed mirrors drawn as one multi-finger diode (W = 0.5 N, nf = N) against a single 0.5 um
  output gave 1:8.3 for a nominal 1:14, and NMOS 4.2/10 against 0.42/1 gave 3.9 for 10
  (scratch, tt). Cause: the kit's models treat a narrow single finger differently from the
  fingers of a wide device. Fix: every ratio is built of equal unit instances (five 4/16 PMOS
  units a diode).
- Integrator output NMOS 1/20 at 0.75 uA went into triode under the dark VC (0.44 V) at
  ss_hot_rlow and left 2.7 mV of dark residual (scratch dcoc_loop). Fix: 2/20
  (Vdsat <= 0.33 V), 0.86 mV.
- Standing source 8/4 with a 5/0.5 switch gave 9.54 uA at ss_cold (IPD held at 1.2 V). Cause:
  the switch dropped 70-140 mV. Fix: 16/8 twins and a 40/0.5 switch with its body on its
  source, 9.80-10.05 uA. An lvt switch leaked 22 nA with DC_EN = 0 at ss_hot (limit 10 nA).
- Overload (1 mA, 100 ns, code 63). A series device in the integrator tail, gated by the tia
  output, froze the integrator. But switching the tail kicked REF by ~3 mV through the pair's
  gate capacitance, and the NMOS turn-round recovered ~0.4 us after the PMOS side, so VC still
  rose 5-16 mV after the pulse (scratch overload deck). A PMOS equalizer D1-D2 gated by the tia
  side released too early (the tia output's last 0.2 V takes ~40 ns), and input RC filters
  made it worse. Fix: a detector on GN, a release node with fast attack and ~0.3 us release,
  and equalizers D1-D2 of PMOS plus NMOS (the PMOS alone had ~0.1 V of overdrive at ss_cold
  and left 5 mV on VC there). Now 0.4-2.2 mV on VC, and the output is within 10 mV at the
  pulse's end at every corner.
- Noise of the DC_EN inverter's 0.5 um pull-down (3-5 nA) reached IPD through the standing
  switch's gate. Fix: 4/0.15.
- Standing switch 40/0.5 (chosen for its drop) took the chain's bandwidth at tt from 754 to
  694 MHz (scratch ac_max deck). Cause: a switch in triode puts its whole gate charge on IPD.
  Fix: 6/0.15 with its body on its source (<= 40 mV at 10 uA). The new dcoc costs ~4 % of
  bandwidth against the first cut (754 against 786 MHz at tt), from the wider sink.

## gain_ctrl layout

- pfet fingers a half grid step off (drc, no corner). The first build of layout/gain_ctrl.tcl
  had 1040 licon.2 and mcon.2 spacing errors and 160 poly.4 (poly to diffusion) in the output
  mirror rows, all on the z strips shared by a 5/1 mirror finger and a 5/0.5 cascode finger.
  Cause: the generator centres its bounding box, poly head included, so a finger with only a
  top or only a bottom gate contact has its gate 0.1775 um off the cell origin for the pfet.
  The generator rounds that to 0.18 on its 5 nm grid, the script placed by 0.1775 rounded the
  other way, and the two cells' contact arrays on one strip fell 5 nm apart. Fix: offset 0.18
  for the pfet and 0.155 (exact) for the nfet, read from the generated cells.
- Dummy gate ties 0.05 um from the gate pad (drc m1.2, no corner). Cause: the tie from a
  dummy's gate pad to its own strip was drawn on the side away from the pad, since the side was
  given as the dummy's place in the row, not the pad's place from the strip. Fix: pad_tie takes
  the side on which the pad lies. 8 KLayout and 56 Magic m1.2 errors gone.
- m3 under the m4 lane vias too small (drc m3.6, no corner). Cause: the via2 + via3 stacks
  that take XNC's drains (pc) down to the m4 lane left 0.14 um2 of m3. Fix: a 0.6 x 0.6 m3 pad
  at each stack.

## vga_stage layout

- Pair gate left floating (lvs, `signoff extract signoff/vga_stage.toml vga_stage`). The
  layout had one more nfet_01v8_lvt (TAIL to OUTN) with a gate net of its own. Cause: the
  bottom INP track ran to finger 15, the last A finger on top, while A's last finger below
  is 16. Fix: both INP tracks run to finger 16.
- Old drawing loaded under the new (drc 42 items, lvs VDD shorted to OUTP and OUTN, after a
  rebuild). Cause: `writeall force` had left vga_stage.mag in build/layout, and the next run's
  `load vga_stage` read it back and painted the new wells over the old. Fix: the script writes
  only the GDS (subcells inside it), never .mag, and the stale .mag files were removed.
- m2 notch at the second OUTP load half (drc met2.2 / KLayout m2.2, tt layout). Cause: the m3
  stub's via2 pad stood 0.08 um from the well-ring via1 pad on the same 0.3 um track, leaving
  a notch 0.01-0.04 um deep. Fix: stub moved to x = 110.0, clear of the ring via.
- OUTP and OUTN well junctions unequal (design, seen in the junction estimate at tt). Cause:
  with the loads as [A][B B][A] in three wells, the kit's pw2dn capacitance came to 23.7 fF on
  OUTP (two wells, more sidewall) against 19.3 fF on OUTN. Fix: four wells of one size,
  [A][B][B][A], both now 23.7 fF at tt. It costs 1.65 um more deep n-well width and ~4 fF more
  on OUTN.
- Probe twins of the loads written as one nf instance (W = 24, nf = 10) read the extracted
  stage's load current +6.6 % at ss_hot (vga_stage_op). Cause: the kit's corner Vth shift has
  a 1/W term in the instance's width, which is one 2.4 um finger in the extracted netlist.
  Fix: twins drawn finger by finger (benches/twins.inc). Every load row then holds on the
  extracted stage.
- Extracted core costs 22-27 % of the chain's bandwidth (ac_max, tt 754 to 553 MHz, against
  ~15 % expected). Cause: ~72 fF of wiring on each output and 116 fF on TAIL. Not repaired:
  the extracted chain keeps 2.4 times the bandwidth limit at tt and 1.8 times at ss_hot_rlow,
  and the cost is stated in the datasheet.

## Sequencer reset test

- Reset test, first cut. Every output bit of all three cases read unknown (unknown_outputs =
  45, direct Icarus run of tb/ormtia_seq_reset.sv) while a $display showed them known. Cause:
  Icarus 13's $isunknown returns 1 for a bit of an unpacked-array element selected by loop
  variables (outputs[k][b]), whatever its value. Fix: copy the element into a vector and
  compare each bit with 0 and 1 (!==).
- The first cut ran the three cases one after another on one sequencer, so the second and
  third started from registers that the first had set, and an unreset register could show only
  in the first case (found on reading it, before any scratch run). Fix: one sequencer for each
  case, all starting together from power-up (x).
- Unreset first TEST synchroniser flop (test_meta), in a scratch copy made before the reset
  synchroniser was added: unknown_outputs = 0. Its x reached test_sync for one cycle and the
  RTL's if/else took the else branch on x (Verilog's x-optimism), so the outputs stayed known.
  It was listed as pending. Closed: with the reset synchroniser the logic stays in reset for
  two clock edges after RST_N rises, and test_meta loads TEST on each of them, so no x reaches
  test_sync (scratch copy of the present RTL, direct Icarus run with a monitor on test_meta
  and test_sync, 2026-12-23); in silicon the running clock flushes the flop the same way. The
  test's power to fail is the planted fault sequencer_step_id_unreset (STEP_ID's reset
  removed: unknown_outputs = 12, 4 bits in each case, direct run of tb/reset_test.sh on a
  patched copy).

## Routed sequencer (flow/)

- Timing report, first cut. `sta::find_corner` and `report_worst_slack -corner` do not exist
  in this OpenROAD (26Q2), which has scenes, so the report script stopped (seq_flow). Fix:
  `sta::worst_slack_scene [sta::find_scene slow] max`, and report_checks -scenes.
- First cut with a 0.25 ns clock uncertainty for hold as well as setup gave 18 hold endpoints
  at CTS and 17 hold buffers at the fast corner (make flow). Cause: the same-edge hold check
  has no jitter to cover. Fix: hold uncertainty 0.1 ns and setup 0.25 ns. The flow inserts no
  hold buffer (hold slack 0.108 ns at fast, min RC).
- RST_N and TEST timed as ordinary synchronous inputs, with RST_N going to every register
  unsynchronised, so its release was only as safe as the chip's timing of it. Fix: a two-flop
  reset synchroniser in the RTL (assert at once, release on a clock edge), and both inputs
  false-pathed in the SDC as synchronised. Hold slack 0.110 ns, setup 13.2 ns (seq_flow,
  `signoff sim` on 2026-12-23).
- The flow's check_antennas report (reports/.../drt_antennas.log) is an empty file when clean,
  so it cannot tell a clean run from a report that was never written. Fix: the figure is the
  flow's own last "ANT-0002 Found N net violations" line in 5_2_route.log, and figures.py
  fails unless it agrees with the pin count, with that report being empty or not, and with a
  second check_antennas on 6_final.odb (flow/reports.tcl).

## Sequencer self-checking bench

- First build of the checker library. `ngspice vlnggen tb/ormtia_seq_check.sv
  rtl/ormtia_seq.sv` wrote a library named `.so` (hidden, no base name). Cause: vlnggen takes
  the library's name from its first argument ending in `.v`, and there was none. Fix:
  tb/seq_bench.sh links the checker as cosim/ormtia_seq_check.v and passes that first
  (ormtia_seq_check.so).
- First run of benches/seq_bench.sp (plain ngspice, tt). Every line of the .control section
  that used `{vdd}` failed ("vector vdd is not available"), and failures printed empty. Cause:
  a .param is not substituted inside .control in a plain ngspice run. Fix:
  vsup = mean(v(vdd)).
- Same run, STEP and DONE counts empty. Cause: `sum()` does not exist in ngspice's control
  language. Fix: mean(x) * length(x), rounded.
- Planted mutant with no STEP pulse (scratch copy, tt). Each `meas ... when v(step)` failed and
  the reading lines that used it errored, so the figure would have been a crash, not a count.
  Fix: tstep is set to -1 before each measure, because a failed measure keeps its old value. A
  missing pulse fails that sequence's four readings, and tb/seq_bench.sh treats only those
  measure errors as expected (any other ngspice error exits 1).
- Failure count, first cut 8 bits saturating at 255. The planted fourth-code fault read 255
  (tt), hiding its true 288 CODE misses. Fix: 16 bits (pins_out 31 bits, inside the shim's
  32).

## Verilog-A model

Figures from `signoff sim signoff/ormtia.toml model` runs (core extracted), or from scratch
decks under build/dev of the model clone that use the corner's header and cells from signoff.
"Scratch" marks the latter.

- Stage gain as sqrt((IC2 + 4 uA)/(IC1 + 4 uA)) times one fitted scale missed the stage's own
  AC gain by up to 1.9 dB a stage at the ends of the law (scratch, tt, stage 1 inside the
  chain's blocks). The measured stage spans 23.2 dB against the square law's 20 dB. With the
  fixed current fitted (1.7 uA in place of 4) the miss was still 0.38 dB a stage, and +0.18 dB
  at mid code, so the two stages alone would have used 0.4 of the 0.5 dB at code 32. A power
  law with a free exponent fitted to 0.10 dB, but made the pair's tail copy 1.5 and the scale
  0.78 when both were free. Cause, from the op of the pair and loads at codes 0, 32, 63
  (schematic stage, tt): gm/I runs from 18.4/V at 69 uA to 7.7/V at 710 uA, since the lvt
  24/0.25 devices are in moderate inversion over the law (gm ~ I^0.72 at the low end and
  I^0.52 at the top). The output conductance (pair, PMOS source, load, sink) takes 4.5 % of the
  load's gm at code 0, 6.7 % at code 32 and 24 % at code 63. Fix:
  gain = gm(Ip)/(gm(Il) + lambda (Ip + Il)), with gm from the EKV interpolation, the design's
  ratios (10 IC, 40 uA fixed, M = 1) and three fitted values (specific current, lambda, tail
  copy). The fit is within 0.02-0.04 dB a stage at every code and corner, tail copy
  0.94-0.99.
- TIA fitted on the tia_ac circuit alone (OUT, 35 fF loads). The model's code-63 bandwidth came
  out 8 % above the chain's (635 against 588 MHz, tt). Adding dcoc and testgen on IPD raised
  the 1 MHz figure by 0.17 dB instead of lowering it, because the mean-current loop lifts OUT
  by ~2 % near 1 MHz. Cause: stage 1 takes REF - OUT, and REF follows OUT by ~2 % at 1-5 MHz
  through the dcoc pair's gate capacitance (its tail follows INN) against REF's 18 pF. Fix: the
  TIA bench carries dcoc (DC_EN = 1), testgen and the wire loads, and the fit takes OUT - REF.
  The blocks' product then lands within 0.01-0.013 dB of the chain at every code (tt), and the
  code-63 bandwidth 3 % above it.
- Bench run. A `wrdata blocks_sweep_$c.txt` line in a foreach made ngspice look for a variable
  named c.txt (Error: c.txt: no such variable), and the bench stopped as it must. Fix: {$c}.
- Process. `signoff sim ... gainlaw --corner tt` without `--samples 0` also ran the 30
  mismatch samples that the gain_law_range_mismatch row asks for at tt, and was stopped
  after 15. Fix: every run since passes `--samples 0`, and so does `make model-check`.
- Open (no row): the model's chain bandwidth sits 3-5 % under the transistors' at code 63 (567
  against 588 MHz at tt, 439 against 454 at ss_hot_rlow) and 5-7 % under at code 32. The
  blocks' own responses multiply to the chain's within 0.4 % (586 against 588 MHz, tt), and
  each stage's fitted pole lands on its measured one at code 63 (stage 1 890 MHz). Cause: the
  TIA's second-order fit. It reaches -3 dB at 1137 MHz where the tia circuit does at 1169 MHz
  (tt), and the circuit's response stays flatter and then falls faster than two poles can. A
  single output capacitance a stage, averaged over codes 0, 32 and 63, had put code 63 2.8 %
  over (604 MHz) only because stage 1's pole came out 10 % high there. Stage 2's Miller
  capacitance (10.5-13.4 fF) now carries that code dependence.

## AGC settling record (bench loop around the model)

All on the bench loop around the Verilog-A model (benches/agc.sp, benches/agc.py), with the
fit of tt.

- Detector's operating point singular (agc, tt). Tried: a peak and a valley follower, each
  max(v - peak, 0)/t_attack + min(v - peak, 0)/t_release. Cause: at the operating point
  v = peak, where both terms have zero slope, so ngspice found node peak singular and gmin
  stepping failed. Fix: the release term linear in v - peak (no dead slope). The detector was
  later replaced (next entry).
- Peak detector's ripple larger than the dead band (agc, tt). Tried: peak - valley with a
  0.5 ns attack and a 200 ns release. Cause: the release droops ~9 % over PRBS7's 7-bit runs,
  so the detected swing rippled ~30 mV on 200 mV, over the 24 mV dead band. The integrator
  crept and the code hunted 56-57 at the first level. Fix: a rectifier-average detector,
  2 |OUTP - OUTN - midline| through 100 ns, with the midline through 1 us. The ripple is a few
  mV, and the mean-current loop's slow offsets after a power step still drop out.
- Final code reached 5 us late (agc, tt, fall to level 4). Cause: code 35 gave 187 mV, just
  under the dead band's edge (188 mV), so the integrator crossed to code 36 at ~1 mV of error,
  and a check that the code holds over the level's last 1 us failed. The quantised loop has
  this by nature where a level's target falls near a band edge. Fix: settled means within one
  code (the record's criterion), held over the last 1 us. The code at the level's end is the
  settled code.
- Codes read as 34.9999999 (agc, tt). Cause: linearize interpolates, so |code - final| <= 1
  missed by rounding, and a 1250 ns settling read 5027 ns. Fix: codes rounded before
  comparing.
- Bench's error scan tripped on a node (agc, tt). Cause: a node named error printed in
  ngspice's operating-point listing as a line starting "error". Fix: node renamed deviation.
- Law file with every code 0 (agc, tt). Cause: the control loop's variable code was shadowed
  by the node vector code of the AC plot. Fix: loop variable renamed word.

## Junction areas off the formula

- Five multi-finger devices carried junction areas that their file's own formula does not
  give (benches/fingers.py compares each written value with the formula in the file's
  header). tia_ref's XMN had pd = ps = 12.4 against 12.7; vga_offset's XMRD, XMCP and XMCN had
  ad = as = 4.64 and pd = ps = 38.3 against 5.8 and 41.45, and XMN4 pd = 21.4 against 21.45;
  dac's XPD had the drain and source split evenly (6.38 each) where its header takes xschem's
  split (5.8 drain, 6.96 source). Cause: values kept from earlier widths, or written from the
  other formula. Fix: written from the header's formula. Every node concerned sits in a loop
  of a few kHz or at a bias, and the `make fingers` run before the fix (at commit 4b868dd)
  met every row. Its run after the fix (at commit 4d6ddb0) met every row with the same
  largest moves.

## tia and tia_ref, supply rejection

The review's S1: 1 V of AC on VDD, 50 uA of mean light, DC_EN = 1, code 63 gave 237 nA of
input-referred current per mV of supply, flat from 0.1 to 100 MHz (supply_rejection, tt, at
4712fdb: 236.9, 236.9, 237.8 and 251.3 nA/mV at 0.1, 1, 10 and 100 MHz). Figures marked
scratch come from decks of the tia and tia_ref alone (1 V of AC on VDD, 0.6 pF at IN, corner
headers of `signoff sim`), 2026-12-24; "supply gain" is |OUT/VDD| at 1 MHz, and ~0.02 of it
is the 25 nA/mV row at tt (~0.016 at ss_hot_rlow, where Z is 640 ohm).

- Supply gain of each device (scratch operating point at tt). OUT followed VDD by 0.197:
  the inverter PMOS's gm (1.43 mS, gate on IN, source on VDD) made 0.153 of it, its gds 0.014,
  the assist source's gds (0.26 mS) 0.027, against gm + gds ~9.4 mS at OUT. REF follows MID
  only below its 9 kHz corner (0.017 at 100 kHz), so above it the whole 0.197 is differential.
- Attempt 1: the inverter PMOS taken out of the tia and tia_ref, the assist source alone
  (scratch). Supply gain 0.033 at tt, 0.072 at ss_hot_rlow (~40 and ~110 nA/mV); trip point
  1.057-1.177 V, bandwidth 1.24 GHz at tt. Cause: the assist source's gds against the NMOS's
  gm (Vov/2VA), and at ss_hot_rlow it has 0.53 V of Vsd against a Vdsat of ~0.39 V.
- Attempt 2: the same source longer, W/L 400 at L 2, 3 and 4 um (scratch). Supply gain
  0.018-0.012 at tt but 0.055-0.041 at ss_hot_rlow; its drain capacitance at OUT cut the
  bandwidth to 0.87 GHz and raised the peaking to 1.05 dB at tt. Cause: the headroom at
  ss_hot_rlow, not the length.
- Attempt 3: the assist source cascoded at OUT (1200/1 under 400/0.35-0.5, and 2400/1 under
  800/0.5, cascode gate swept 1.0-1.1 V below VDD; scratch). 0.015-0.026 at tt and
  0.089-0.119 at ss_hot_rlow, worse than no cascode. Cause: the two Vdsat (0.27 + 0.32 V at
  ss_hot_rlow) exceed the 0.52 V between VDD and OUT there.
- Fix: the gain NMOS under an NMOS cascode, its current from a cascoded PMOS source into the
  cascode node (D, ~0.6 V, with ~1.1 V above it), and only ~0.1 mA from a long source into OUT.
  Its first cuts failed as follows.
- The NMOS cascode's filter capacitor written with gate and drain swapped (gate on VSS): ~50 fF
  in place of ~18 pF, its bias passed 0.32 of VDD to D at 1 MHz and the supply gain read
  0.0078 only by cancelling against the sources' (scratch, ss_hot_rlow). Fix: gate on the node.
- Bias filters of 4 Mohm with the resistor's body on VSS: its ~140 fF to the substrate held VB
  0.4 % off VDD at 1 MHz, 33 of the 73 uS of ripple current at ss_hot_rlow (scratch, supply
  gain 0.0135). Fix: the two filters that follow VDD lie over an n-well at VDD (body VDD),
  supply gain 0.0056 there.
- Peaking 1.3 dB at tt and 1.85 dB at ss_cold with a 20 um NMOS cascode, the PMOS cascode
  400/1 and the output source halved (scratch AC with the photodiode). Cause: the cascode's high
  output resistance took the loop's damping, and the capacitance at D added a pole near 2 GHz.
  Fix: NMOS cascode 10/0.15, PMOS cascode 200/0.5, and a 40 fF MIM across Rf: 0.27-0.47 dB.
- The chain settled at code 0 with the mean-current sink full on, IPD at 0.47 V and OUT at
  0.63 V (supply_rejection, tt: 1.2 mohm of transimpedance); dcoc_loop's copy A at ss_hot
  started the same way (OUT 0.72 V, 195 uA sunk with 5 uA of light). Cause: with the gain NMOS
  off, OUT can only source the output source's 0.1 mA above ~0.8 V, and the NMOS cascode
  conducts backwards below it, so REF - OUT stays positive and the loop sinks more. A PMOS
  diode from D to OUT (4/0.35) was too weak (115 uA at ss_hot). A 20/0.35 PMOS from D to OUT
  with its gate on IN, off in use, still left it at ss_hot_rlow: supply_rejection code 0 read
  4350 nA/mV (IPD 0.82 V, OUT 1.139 V against REF 1.186 V, sink full on) and power_up ended with
  REF - OUT at 27.8 mV. At 80/0.35 (scratch DC sweep of a sink on IN, ss_hot_rlow) OUT still
  fell below REF for 150-230 uA of excess sink: the clamp needs D - IN above its threshold,
  and D is only ~1.5 V there. Fix: D drives a small inverter (trip ~1 V; D is 0.45-0.66 V in
  use) whose output turns on a 20/0.35 PMOS from VDD into OUT; OUT now rises monotonically with
  the excess sink to 1 mA at ss_hot_rlow and ff_cold.
- Noise and matching after the first fix: noise_max_gain 220.6 nA at ss_hot_rlow (was 196),
  tia_trip_mismatch -6.68 to 7.26 mV (was -6.38 to 6.70, 30 samples at tt), both from the
  inverter PMOS's 1.4 mS that no longer divides the NMOS's and the source's noise and mismatch.
  Fix: NMOS, sources and cascodes 4/3 wider at 4/3 of the current (same densities, same trip
  point): 193.9 nA at ss_hot_rlow, -5.74 to 6.23 mV; the loop's peaking then rose to 0.89 dB
  (ff_cold), taken back by Cf 40 -> ~85 fF (6.5 x 6.5 um MIM).
- Overload recovery 4065 ns at ss_hot_rlow (overload, limit 1000 ns). Cause: under 1 mA of
  light OUT only fell to 0.655 V, D (0.32 V) plus the 12 um NMOS cascode's drop, above the dcoc
  hold's threshold there, so the hold did not fire. Fix: NMOS cascode 24/0.15, 1.9 ns.
- Power-up with 4 Mohm bias filters: settle 274 us at tt against 147 us before (power_up),
  VN still 56 mV and VC 19 mV from their final values at 300 us (ss_hot_rlow). Cause: corners
  of ~2 kHz (tau ~80 us), and VN's source hung on the filtered VB, so its filter started only
  after VB's. Fix: VB and VC filters 2 Mohm, VN's source on the unfiltered diode and its filter
  1 Mohm: 197-213 us.

## dcoc, overload hold at every amplitude

Figures from `signoff sim` runs of the named bench (build/dcoc/...), or from scratch decks on
tia, tia_ref and dcoc with the same corner headers (marked scratch), made on 2026-12-24.

- Trigger as a pair with RD between its two 5 uA tails, tripping when the GN side's current
  falls below half (1:1 mirror against 2.5 uA) or two thirds (2:3 mirror against 5 uA) of its
  tail (scratch, DC_EN = 0, photocurrent ramped 0-400 uA in 40 us, five corners). The trip sat
  at 206-278 uA of light (1:1) and 211-287 uA (2:3): at ss_cold 3-5 % above the largest data's
  ones (200 uA), while Rf and RD track to +/-3 %. Cause: the pair's Vgs difference at the trip
  (nUt ln 3 or ln 2 and the body effect, 26-58 mV over corners) does not follow Rf. Fix: two
  matched followers at equal currents, RD in REF's, and a PMOS pair comparing their sources at
  balance: the trip is RD's drop (body effect included), 226-263 uA over corners.
- Hold by the D1-D2 equalizers alone, now 1.4 us long (overload, tt, first five-pulse cut): VC
  rose 0.8-1.3 mV in each hold, and 300 uA for 1 us left OUTP - OUTN at -8.2 mV against the 10 mV
  band at the hold's end. Cause: with D1 = D2 the output mirrors still differ by ~13 nA (their
  Vds: VC ~0.45 V against D3), which the free-running loop hides as its -0.5 mV residual. Fix:
  the mirrors' output (VO) switched off VC while the hold lasts (small transmission gate): VC
  moves 0.02-0.36 mV a hold (overload, tt and ss_hot).
- Hold timer with CH of 2 x 30 x 30 um MIM (scratch, five corners): 0.92 us at ff_cold and
  1.03-1.12 us elsewhere, so at ff_cold the integrator would run through the last 80 ns of the
  1 us pulse (each 100 ns of running costs ~3 us of recovery). Fix: 2 x 35 x 35 um.

## VGA offset loop after code and light steps (review S3)

- New bench offset_step (the whole chain, dark, DC_EN = 1, settled from the operating point;
  `signoff sim ... offset_step`, 2026-12-24, on 4712fdb's circuit). OUTP - OUTN 2 us after a
  code step 0 to 63: -27.5 mV at tt, -20.6 to -37.8 mV over the other corners (limit +/-10); 63
  to 0: 0.07 mV; 20 to 50: -6.3 mV at tt, -8.5 mV at ss_hot_rlow; 5 us after 50 uA of light at
  code 63: +66.2 mV at tt, +53.3 to +113.8 mV over corners. 20 us after: -10.5, 0.04, -3.9 and
  -14.3 mV at tt. Causes (diagnostic runs at tt): the loop nulls stage 2's outputs to its own
  sense offset (-0.5 mV, systematic), which stage 2's gain of 0.24 at code 0 refers to -2.3 mV
  at stage 1's outputs, so the correction settles at +12.2 uA at code 0 against -2.2 uA at code
  63 (the dcoc residual, -0.5 mV, times stage 1's pair gm); at code 63 the same 12.2 uA into 69
  uA loads is -9.7 mV at stage 1 and -29 mV at the output, and the loop (tau ~18 us, its OTA at
  24 of 78 nA) has moved VI 3.6 of 42 mV after 2 us. A 0.8 mV source cancelling the sense offset
  (scratch run) brings the 0 to 63 figure to -5.6 mV: the output moves 29 mV per mV of sense
  offset. After light, REF - tia OUT is still 8.5 mV 5 us on (dcoc slews at 45 mV/us for ~1 us,
  then tau 2.4-3 us): with the offset loop frozen (scratch run, VI on 1 mF) the output reads
  +78.7 mV at 5 us, +14.7 at 10 us, +2.3 at 20 us. The running loop, its OTA saturated while
  stage 2 sits at +190 mV, winds VI up by 36 mV (12 uA): -13, -24 and -17 mV of it at 5, 10 and
  20 us. Fix: phase 2, after review of the plan (a correction referred to stage 1's input, a
  hold at low codes and in saturation, a gear after code steps, start from rest).
- Phase 2, first try (vga_offset rebuilt, offset_step, tt, 2026-12-24). Correction: an lvt pair
  2/0.25 a side on stage 1's outputs whose tail copies stage 1's tail / 12 (five 5/0.5 fingers
  on stage 1's IC2 diode and 6.7 uA from IB), so it subtracts (VI - VR)/12 from stage 1's
  input at every code; integrating cap a 10.1 pF MIM from VI to VR, a PMOS diode at the sense
  mirror's density (VI - VR starts at 0 with the supply; the sense's systematic offset goes).
  Learning at every code: 0 to 63 -4.65 mV, 63 to 0 +0.01, 20 to 50 -0.86; but over 5 mismatch
  samples (--samples 5) 0 to 63 reads -137 to +105 mV and 20 to 50 -36 to +18: at code 0 the
  loop settles to the sense's own offset divided by the VGA's gain of 0.06, as the review
  feared. Fix: below code 32 (CODE5 low) the sense tail feeds a twin pair that drives VI back
  to VR (rest, tau ~10 us), not a hold (F4: a held state leaks away; rest is a known state).
  Then tt -6.7, +0.01, -2.6 mV; 5 samples -35.8 to +58.1 (0 to 63), -18.1 to +36.3 (20 to 50).
- Power-up with that cut (power_up, tt): settles in 185 us (147 before), overshoot 136 mV
  (60.5 mV before, by the new overshoot_mv). VI - VR starts at -5 mV, but REF comes up through
  tia_ref's 1 Mohm and 20 pF for ~90 us (REF - tia OUT -840 mV at 1 us, -28 mV at 80 us), stage
  2 sits at -310 mV and the sense slews VI - VR to -460 mV. Fix: a hold while the input side is
  unsettled: a window on REF - tia OUT (each through 2 Mohm and 2.47 pF), two weak-inversion
  comparators of 3 against 4 fingers (threshold n Ut ln(4/3), ~10 mV) whose wired OR dumps the
  sense tail to VDD, only with DC_EN high. The VGA's own offset never shows at REF - tia OUT,
  so a one-sided offset can't lock it (review F1). Its first cut held for ever (0 to 63
  -52.6 mV): its regular-Vt PMOS mirrors (|Vth| ~1 V) pushed the pairs into triode, and 5T
  outputs at ~0.6 V low left series NMOS switches half on. Fix: lvt mirrors, a PMOS wired OR
  and a dump switch. Then power-up settles in 172 us with 39.4 mV of overshoot; 20 us after the
  light -6.8 mV (-14.1 without the hold).
- 0 to 63 from rest over corners (offset_step, five corners): -9.0 mV at ss_hot, -10.7 mV at
  ss_hot_rlow (limit +/-10): at rest the output carries the dcoc residual (-0.5 mV at tt) times
  the chain's gain, and the loop at fu 7.4 kHz (ss_hot) corrects ~10 % in 2 us. Fix: a gear
  (review F2, F3, F5 considered): for ~3 us after CODE5 rises, with DC_EN high, 0.83 uA more in
  the sense tail (fu x13). The 5T sense with its own mirror has no common mode to collapse
  (F2); it fires only on CODE5, so test mode (DC_EN low) and steps between codes >= 32 keep the
  slow loop. Then -2.8 mV at tt, -6.5 at ss_hot_rlow, -1.4 to -5.2 elsewhere.
- Left out: the overload hold on stage 2 (F1: a one-sided offset locks it; the window on the
  input side stops the wind-up it was for), the fully differential integrator and its CMFB (the
  cap to VR starts from rest without one), a gear tail scaled with the code (F3: over mismatch
  from rest the 0 to 63 step still leaves tens of mV; the rows at the corners are met).
- 50 uA of light at code 63 (offset_after_light) still misses: +66.2 mV at tt 5 us on, +57.1
  to +113.9 mV over corners. It is dcoc's acquisition (+78.7 mV with the loop frozen); the hold
  keeps the loop out of it. Needs dcoc several times faster than its unity-gain rows allow
  (review F8), which is dcoc's owner's.
- Attempt (light row): an acquisition gear in dcoc (offset_step, five corners, 2026-12-24).
  vga_offset's window UNS brought out as a port into dcoc: with UNS, DC_EN and RELEASE (no
  overload hold) high, five more output units (twins of XMP1O, XMP2O, XMN3, XMN3O, balanced by
  themselves) join VO through a transmission gate, integrator x6; off, the loop is as before.
  With the window's 5 us filter alone: offset_after_light -11.9 mV at tt (+67.3 before); REF -
  tia OUT reached 0.2 mV 2 us after the window fired (2.7 us on, 21 mV), but the sense had
  wound VI up 18 mV meanwhile (the output saturated, +200 mV). So the window's filter 2 -> 1
  Mohm (~2.5 us; it fires ~1.6 us on): offset_after_light -7.32 mV at tt, -5.79 ss_hot, -5.94
  ss_hot_rlow, -5.57 ss_cold, -7.13 ff_cold (met; +57 to +114 before), 20 us on -1.5 to -2.5
  mV (-6.7 at tt before); the code rows moved < 0.1 mV at tt. The rest is VI's wind-up before
  the window (a 0.5 Mohm scratch cut: -4.3 mV at tt). Other rows, tt and ss_hot_rlow, all met:
  dcoc_loop (UNS held low there) fu 37.9/74.0/75.3 kHz tt, 30.6/66.5/67.5 ss_hot_rlow, phase
  margin dark/250 uA 88.0/83.9 and 90.4/85.1 deg, start-up 15.6 and 17.1 us; overload
  recovery 32.3 ns (1 mA) and 2840 ns (150 uA, 2731 before) at tt, 2.0 and 2460 ns at
  ss_hot_rlow; overload_data no holds at codes 0 and 28 (tt and ss_hot_rlow), acquisition of
  200 uA 2.42 us at tt, 2.61 us at ss_hot_rlow (codes 0 and 63); power_up 220.7 us tt, 199.6 us
  ss_hot_rlow; noise_max_gain 140.3 nA tt, 190.3 nA ss_hot_rlow; supply_rejection 2.2-14.5
  nA/mV tt, 7.7-27.0 nA/mV ss_hot_rlow. Not run then: the window's ripple under the largest
  data, now printed with a row that the gear stays off there (overload_data).
- The gear's copy, off, left VG floating between its PMOS and NMOS halves: in the CI run of
  27b0352 (2026-12-24) dcoc_loop's operating point at ss_cold failed (gmin and source stepping)
  and its transient ran to signoff's 30 minutes, voiding the twelve dcoc_loop rows there; every
  other row held at every corner (bar the two mismatch rows of the pending list). Fix: a switch
  (1/0.5) rests VG on D3G while GEAR is low, so the copy runs on itself; the operating point
  then converges at ss_cold (scratch copy of that run).
- dcoc_residual_260ua read 2.031 mV at ss_hot (limit +/-2; 1.569 mV at 250 uA) in the CI run of
  27b0352 and again after the rest switch (`signoff sim dcoc_loop`, 2026-12-24). Cause: with RS at
  ~2.1 kohm, VC reaches ~1.32 V at 260 uA, leaving the integrator's output PMOS ~0.39 V of Vsd at
  1.71 V, so its output conductance takes a share of the loop's gain. Fix: RS L 11.5 -> 10 um
  (~1.85 kohm), VC 0.05-0.07 V lower: 1.03 mV at ss_hot, 0.63 mV at ff_cold (scratch copies of
  those runs); the loop's gm rises, 91.4 kHz at 250 uA at ff_cold (limit 100). L 9 read 0.73 mV
  but 99.0 kHz at ff_cold, too near the row.
- With RS at 1.85 kohm dcoc_loop's operating point failed at ss_cold again (gmin and source
  stepping, 2026-12-24); with the instances under DC_EN low and light taken out (scratch, op only)
  it converged. Cause: with the loop off and 250 uA of light the trigger fires, and the
  non-retriggerable hold cycles hold and forced run for ever, a state with no DC solution that
  Newton found only by chance. Fix: the hold's set gate takes DC_EN as a third input, so with the
  loop off the hold rests. dcoc_loop then converges at all five corners (residual at 260 uA 0.38-
  1.03 mV, start-up 14-20 us, 250 uA start-up 13-23 us), overload at tt unchanged to 0.2 ns but
  the 150 uA pulse (2873 ns), power_up at ss_cold 267 us.
- The crossings (`signoff sim benches/crossings.toml`, the blocks' shortest benches at the five
  crossings, 2026-12-24) on that circuit: dcoc_unity_gain_200ua and _250ua read 101.6 and 103.7
  kHz at ss_rclow (limit 100), the 1.85 kohm RS's price. Fix: RS L 11 um (~2.0 kohm): 94.2 and
  96.6 kHz there, residual at 260 uA 1.58 mV at ss_hot (scratch copies of those runs). The same
  run read tia_peaking 1.37 dB at ff_hot_vlow (limit 1): Cf 6.5 -> 8.5 um square (88 -> ~151 fF)
  gives 0.45 dB there and at most 0.52 dB at the other crossings (scratch tia_ac copies).
- The geared loop, with a row now (dcoc_loop copy J, 250 uA, gear held on): 54.9 deg of phase
  margin at tt and 50.9 at ff_cold (limit 60) with full-size gear units, which doubled the
  capacitance on the pair's mirror diodes D1 and D2 (the loop's second pole). Fix: the gear units
  at the same W/L and a quarter of the area (PMOS 2/8, NMOS 1/10): 65.0-73.4 deg over the corners
  at 356-528 kHz. At 1/16 of the area (1/4, 0.5/5) 68.9 deg at ff_cold, but narrow devices.
- 10 uA of light arriving at code 63 (offset_after_light_10ua, a record added so that the loop is
  judged at a small step as well as at 50 uA): +13.3 mV at tt, +29.0 ss_hot, +19.0 ss_hot_rlow,
  +19.7 ss_cold, +5.9 ff_cold 5 us on (limit +/-10); -5.5 to -8.8 mV 20 us on. Cause: 8.6 mV at the
  tia is under vga_offset's window (~10 mV, which must stay above the largest data's 3.7-5.7 mV of
  ripple), so the gear does not fire, and the linear loop at 10 uA (fu ~35-50 kHz, tau 3-5 us)
  leaves more than the ~1.2 uA that code 63 turns into 10 mV. Not yet attempted; listed as unmet.
  Light leaving (50 uA to dark) reads 1.3-3.2 mV and 250 uA arriving at code 28 under 0.4 mV.

## VGA offset window, fast and hot

- ff at 85 C (a sixth sign-off corner now, ff_hot_rclow: 1.71 V, R and C low): in the settled
  dark at code 63 vga_offset's window UNS read 0.78 VDD at the operating point (0.81 at 1.89 V),
  so dcoc ran geared for good and the offset loop held with DC_EN high. noise_max_gain_5ua read
  255.9 nA (limit 250), dcoc_noise_share 75.6 nA (limit 50), model_mid_code 0.667 dB (limit 0.5),
  offset_after_code_0to63 -12.8 mV (limit +/-10), and both dcoc_gear_quiet rows 1 (`signoff sim`
  of every bench at that corner, 2026-12-24). Cause: the wired-OR pull-ups XPCU and XPCD (lvt
  1/1) have their gates on the idle comparator outputs, only ~0.12 V under VDD; at ff and 85 C the
  two leak 94 nA (UNS held at 0 V, a block bench) against the 69 nA pull-down. The five locked
  corners have no fast and hot corner. The attempts below ran offset_step and overload_data at
  the six corners (2026-12-24); scratch decks of the block alone, forerunners of
  benches/vga_offset_window.sp, gave the trip thresholds (DC), the trip delay after a 40 mV step
  (1.31-2.11 us over the corners before the change) and the pull-ups' idle leak.
- Attempt 1: the pull-ups as pfet_01v8 1/1 (regular Vt). Idle leak gone (2 pA a device), but the
  trip moved from 6.4-9.2 mV to 11.5-14.5 mV: the device gives only 21 nA at ss_cold with its
  gate 1 V down, so OU must fall much further. offset_after_light read -13.6 mV at tt and +44.9
  mV at ss_hot_rlow, offset_after_light_off -66.5 mV there (limits +/-10): the window fires late
  and the offset loop winds up before it holds.
- Attempt 2: the pull-ups as lvt 0.42/4 (2 nA a device idle at ff, 85 C; 0.39 uA at ss_cold with
  the gate 1 V down). Trip 8.0-11.3 mV; the delay after 40 mV rose from 1.56 to 2.11 us at tt.
  offset_after_light -11.3 mV at tt and -10.4 at ff_cold, offset_after_light_off -11.8 mV at
  ss_hot_rlow. Cause: the comparator output slews through its ~69 nA tail and a mirror of two
  20 um2 gates, so the extra ~80 mV that OU must fall costs ~0.5 us.
- Attempt 3: as 2, with pairs of four fingers against five (balance at n Ut ln(5/4)). Trip back to
  6.1-8.6 mV, but the delay after 40 mV still 2.0 us at tt, and offset_after_light -10.5 mV at tt.
  The delay, not the threshold, sets the light rows.
- Fix: as 2, with the comparators' tails four times the sense tail (~0.28 uA) and their mirrors
  2/20. Trip 8.4-11.2 mV (~1.6 mV sigma over 30 mismatch samples at tt, 1.7-2.0 before), delay
  after 40 mV 1.25-1.97 us; the pull-ups leak 7.6-12.7 nA over 20 mismatch samples at ff, 85 C.
  offset_after_light -4.8 to -6.2 mV over the six corners (-6.2 to -8.0 before at the five),
  offset_after_light_off -5.5 to +4.2 mV, acquisition of 200 uA 1.7-2.7 us (1.8-2.8 before), the
  code rows and offset_after_light_10ua within 0.05 mV of before at the five corners. Tails three
  times (mirrors 1/20) read alike in the chain but leaked 11.3-19.7 nA.

## VGA offset window over mismatch

- window_trip_least holds the window's least trip threshold at 8 mV or more at the six corners
  (8.4-11.2 mV), the premise of gear_window_ripple_agc, but no row read it over mismatch. Over 30
  samples at tt it reads 4.7-11.2 mV, 1.5 mV sigma, six samples under 8 mV (`signoff sim` of
  vga_offset_window at bd32ef5, 2026-12-25). Cause: each comparator's pair (lvt 12/4 against
  16/4) and mirror (lvt 2/20) add their offsets to a threshold of only n Ut ln(4/3). Over 12
  samples at tt the largest data's ripple at code 28 read 3.1-5.5 mV and the gear stayed off
  (`signoff sim` of overload_data at bd32ef5), so a sample with both ends of the spread would
  gear dcoc under normal data. The row window_trip_least_mismatch now reads it; not attempted,
  listed as unmet.
