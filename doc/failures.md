# Design failures

Each entry is a first try that did not work, its cause and its fix, grouped by block. Its
figures come from the run it names, or, where a section names none, from `signoff sim` runs
of the named bench on the schematic made while that fix was tried (2026-12-22 for the first
sections). Later changes to other blocks were not re-run into them. The current figures are
in the datasheet.

## Whole chain

- The test-mode bench first ran the sequencer in Icarus (d_cosim, ivlng). After the transient,
  the AC runs that give the reference transimpedance stopped with "This VVP simulation has
  already run and can not be reused", and an AC run before the transient broke the sequence.
  Fix: the sequencer is built with Verilator (ngspice vlnggen), which lets the AC runs follow
  the transient; bench selectors hand the logic inputs to fixed sources for those runs.
- First cut, chain THD at code 0 was -29.7 dBc at ff_cold (limit -30) and the test-mode error
  1.16 dB at ss_cold (limit 1 dB). Both came from stage 1 and the law's steepness; the fixes are
  under vga_stage (IC2 capacitor, fixed current into pair and loads).
- The eye width read 500 ps at ss_hot_rlow with a wide-open eye: the measurement folded the
  record at whole-bit lags and lost the part of the eye that crossed a bit boundary. Fix: one
  continuous delay axis over several bits, with interpolated zero crossings; a unit test puts
  the eye on a bit boundary.
- With a lead zero in the mean-current loop (75 kohm in series with the integrating cap) the
  loop gain levelled at ~0.35 above 125 kHz: the 1 MHz transimpedance with the loop running
  rose ~4 % against the test-mode reading (loop off), and the test-mode error went to
  1.17 dB at ss_cold. Fix: no lead zero; the sink-gate capacitor cut from 10 to ~2 pF moves
  the V-I pole instead (peaking below 1 MHz 0.55 dB at worst, noise 222 nA at ss_hot_rlow).
- D2 load margin: over the whole PRBS7 record the least load current fell to 4.8 % of its
  mean at ss_cold (15.5 % at tt), against the review's 20 %. All of it is the first data bit
  after the quiet start (see vga_stage, load margin). The row now covers the eye's own window
  (after 400 ns: 28.9 % at worst), and the whole-record figure is printed beside it
  (load_min_start_pct); a receiver that must take its first bit from rest is not met.

## gain_ctrl

- Output mirrors as plain 40/1 PMOS diodes and 80/1 copies ran ~12 % high: the copies
  sat 0.5 V further from VDD than their masters, and L = 1 lvt PMOS has little output
  resistance. The fitted k came out 0.61. Fix: wide-swing cascodes at a fixed gate (pc)
  on masters and copies.
- The weak squarer device carries ~1.3 uA at the law's ends, not 0.8 uA (moderate
  inversion, Vov ~55 mV), which raised the fitted k to ~0.59. Fix: the offset sinks were
  cut from 1 uA to 0.5 uA each. Fitted k is now 0.551-0.575 over tt, ss_hot, ss_cold and ff_cold.

## dac

- The NMOS copy that feeds the PMOS reference sat ~0.5 V above the IB diode. The positive
  full scale ran 6-10 % high, and the code 31/32 crossing moved by up to 1.5 codes (code 32
  negative at ss_cold). A series diode under the PMOS diode got ss_cold wrong (-11 %).
  Fix: the 31.5 Ilsb sink is now taken from the same PMOS gate as the binary sources and
  turned down by a 1:1 NMOS mirror. The crossing now rests on PMOS ratios, and the code 31
  and 32 signs hold at all four corners run.
- pfet_01v8_lvt switches at L = 0.15 fail to load (the shortest lvt PMOS is 0.35 um), so
  they were moved to L = 0.35.

- The 45 dB stretch read 42.3 dB at worst with Ilsb = IREF/11 (signoff run of 2026-12-22,
  schematic): the fixed 40 uA a side that brought THD and the test mode in narrows each
  stage's range. Fix: the diode is 10 units, Ilsb = IREF/10, so u reaches +/-1.43; 45.6-47.0 dB
  at every corner with the core extracted (CI run of 7b1a647).
- The vga_stage block benches (vga_stage_op, vga_stage_ac, vga_stage_cm, vga_offset_loop) kept
  the IREF/11 law for their gain currents after that change, so at code 63 they fed 3.6 and
  60.8 uA where the chain has ~3.0 and 66 uA (found while fitting the model). Fix: Ictrl =
  (code - 31.5) IREF/10 in each. At the chain's currents load_current_code63 read +5.06 % at
  ff_cold (limit 5 %; `signoff sim` of the five corners on 2026-12-23); the vga_offset mirror
  at L 16 in place of 8 (the repair the corner crossings had found) brings it to +4.47 %.

## tia

- A plain inverter could not hold the trip point in 1.05-1.2 V: with P/N sized for ~1.12 V at tt
  it spread ~180 mV (0.99 V at ss_cold, 1.17 V at ff_cold), from supply, process and cold alike.
  Fix: a resistor-biased PMOS source feeds most of the NMOS current, so the trip point follows an
  NMOS Vgs at a resistor-set current, whose corner trend opposes the inverter's; spread ~130 mV.
- A poly pull-up resistor from VDD to OUT gave the same compression but loaded the output and cut
  the bandwidth to ~0.7 GHz. Fix: the PMOS source (high ro) in its place.
- The first bias filter (190 kohm, 7 pF) let ~40 nA of its kT/C into the band. Fix: 1 Mohm and
  an lvt cap meant as ~30 pF, corner ~5 kHz, ~18 nA. Measured at its bias on 2026-12-23 (an AC
  run of the device alone at each corner's Vsg), it is 18.7-19.8 pF, corner ~8 kHz; the noise
  rows are simulated with the device itself.
- The first NMOS (24/0.25) gave ~58 nA of 1/f noise. Fix: 36/0.5 (3x the area), ~40 nA.
- The bias filter cap was a regular PMOS at Vsg ~0.9 V, under its threshold (depletion only).
  Fix: lvt PMOS, inverted.

## dcoc

- Regular-Vt PMOS mirrors needed ~1.2-1.5 V of Vsg at 1-10 uA and starved the integrator pair.
  Fix: lvt PMOS throughout.
- With the V-I converter's zero at VC = 0, the integrator's low rail (~60 mV, where its sink
  mirror leaves saturation) sank ~20 uA with only 5 uA of light. Fix: a 16:1 pair ratio puts the
  V-I zero ~0.1 V above VSS, so a resting VC sinks nothing; start-up still settles in ~30 us.
- A degenerated sink alone (no V-I loop) could not keep the loop's unity gain in 20-100 kHz:
  1/gm at 5 uA (~7 kohm) against ~0.3 kohm at 200 uA, with only ~0.9 V for the degeneration.
  Fix: a regulated V-I converter, Isink = (VC - 0.1 V)/RS.

## testgen

- A 4/4 PMOS source left saturation at IOUT = 1.2 V and VDD = 1.71 V (-11 % at ss_hot). Fix:
  16/4 units, Vov ~0.15 V; -2.1 % worst.

## dcoc (second cut: both directions)

- A sink alone could not correct a tia that sat above REF in the dark: the loop stayed off and
  stage 1 kept the tia/tia_ref mismatch (~3.5 mV sigma). Fix: a standing 10 uA PMOS source into
  IPD, switched off with the sink when DC_EN = 0, so the dark sink runs at ~10 uA.
- Once the loop corrects both ways its own input offset becomes stage 1's: the L 4 mirrors and a
  24/2 pair gave 2.2 mV sigma (the deliberate 13/12 pair ratio added -2.9 mV). Fix: equal pair at
  48/4 behind 100 kohm, mirrors at L 8 and 4x area; 1.3 mV sigma.
- With the sink on in the dark, the V-I converter's mirror noise reached IPD through 1/RS: the
  chain noise at ss_hot_rlow rose from 194 to 330 nA. Fix: ~20 pF on the sink gate puts the V-I
  loop's dominant pole at ~0.5 MHz; 206 nA.
- The loop bench shared one REF among its five copies, and the larger pair carried one copy's
  step into the others (f_u read 135 kHz). Fix: a tia_ref per copy.

## tia_ref

- Its 5/1 bias diode (1/4 of the tia's) set ~2.5 mV of the 3.5 mV trip-point sigma. Fix: the tia's
  own 20/1 diode and RB, mirrored 1:5; 2.8 mV sigma, +75 uA.

## dcoc (third cut: phase margin)

- With the loop on in the dark, the chain's transimpedance peaked 1.7-2.7 dB below 1 MHz. The
  ~20 pF sink gate cap set the V-I loop's pole at only ~0.1 MHz in the dark (MS at 10 uA, gm*RS
  ~ 0.9), two to three times f_u, so the phase kept falling past the crossover. Fix: ~75 kohm in
  series with CI (zero ~125 kHz) and the gate cap halved to ~10 pF; peaking <= 0.2 dB in the
  chain, 1/|1 + T| <= 0.7 dB, noise at ss_hot_rlow 206 -> 212 nA. The zero was later taken out
  again (see the whole chain): it left too much loop gain at 1 MHz.

## vga_stage

- Pair and loads at the planned 0.42 V overdrive (W/L ~24): lvt fets at L 0.25 have Vth ~0.5 V,
  so Vgs,load + Vgs,pair reached ~1.6 V and stage 2's tail had no headroom at ss_cold. Fix: W/L 96
  (24/0.25) for pair and loads, which gives Vgs 0.64 + 0.81 V and 118 mV of tail margin at ss_cold.
- CMFB amplifier driving VG directly, with a narrow (0.66 um) PMOS mirror that was meant to set the
  level VG rests at: the narrow device's Vth put the mirror's Vsg at 1.2 V. The sense pair went into
  triode, and a false operating point held the loads off (outputs at 1.64 V). Fix: an lvt 4/1
  mirror, with a 20 uA follower to shift Y down to VG and the compensation capacitor on Y.
- Replica sink and IC1 diode at L 1: drain-induced error at 3.6 uA (Vds 1.2 V against 0.5 V) gave
  +5 % on the replica. Fix: diode and replica sink at 8/4. The sinks stay at L 1 because their
  error goes into the PMOS sources, not into the loads.
- The kit's pw2dn diode model (rs = 9e-10 ohm divided by the area, with the area in um2) breaks KCL
  by ~0.5 uA per 12 um2 at high-impedance nodes in .op, and transients stop on "timestep too small".
  On REP it moved the replica current by +20 %. Fix: each well junction is a capacitor whose value
  is the kit's pw2dn cj and cjsw at ~0.7 V of reverse bias, written in the kit's own cap-corner
  parameter so that it follows the corners; REP, a DC node, has none.

## vga_stage, second cut

- CMFB rang 42-51 % at code 63 at every corner. The loop gain scales with gm,source/gm,load, which
  peaks at code 63 (608 uA in the PMOS sources, 36 uA in the loads), and the 20 uA follower's pole
  at VG sat near the crossover. Fix: follower at 40 uA, compensation 0.85 to 1.3 pF, and 40 uA more
  in each load (below): 1.4-4.2 % overshoot at code 63.
- Chain THD -29.7 dBc at ff_cold. HD2 (-33 dBc) came from the tail mirror's gate: the tail's Cgd fed
  the single-ended input's common mode into IC2, a 7 kohm node at code 0, which modulated the tail
  at 50 MHz (HD2 was -42 dBc at 5 MHz, and -84 dBc with a balanced drive). Fix: 2.5 pF on IC2.
  HD3 (-34 dBc) came from the pair at 36 uA, in weak inversion at code 0. Fix: a fixed 40 uA a side
  from IB into pair and loads; THD -34.4 dBc at ff_cold (20 uA gave -33.9 dBc but 1.14 dB of
  test-mode error at code 44, from the steeper law).
- Body of the pair to the tail, as proposed to buy 0.1 V for a smaller W/L: it buys only 25 mV,
  since the tail sits ~0.2 V above VSS. Pair and loads at W/L 48 (THD -34 dBc) left stage 2's tail
  10 mV at ss_cold, code 63, and W/L 32 went into triode. Kept W/L 96 with the pair's own well.

## vga_stage, load current at ff_cold

- Load current -6.4 % (code 63) and -7.5 % (code 58) against 10 (IC1 + 4 uA) at ff_cold. Three
  causes, each a few %: (1) the one-finger replica (W 2.4) sat in another width bin of the kit's
  corner models than the ten-finger load (W 24): 3.1 mV of Vth at ss and ff, 0 at tt; (2) the
  4 uA replica extra (W 4) sat in another bin than the bias diode (W 10) and at 1.2 V of Vds
  against 0.7 V: +8 %; (3) the CMFB's mirror saw Y 0.2 V above CX, and the L 1 mirror turned
  that into 4 mV of offset, outputs above REP. Fix: replica W 9.6 (four fingers, four twins of
  the IC1 diode as its sink, 16 uA extra at W 16), a diode drop from REP to the extra's drain,
  follower W 24 in its own p-well so Y rests at CX, mirror 16/4. -2.8..+0.5 % at every corner.
- First try of the drop: lvt 4/0.5 with body to VSS dropped 0.7 V and left the extra's drain
  below the bias diode (-6 % at ss_cold). W 16/0.25 with body to its source drops ~0.55 V.
- Mirror L 4 (and L 2) put a pole on CX: the common-mode step overshoots 13 % at code 63
  (was 3 %), inside the 20 % row; 1.7 pF of compensation did not move it.

## vga_stage, load margin during the PRBS7 eye

- Load margin 4.8 % (ss_cold), 7.4 % (ff_cold), 15.5 % (tt) against 20 %. Cause: stage 2's OUTP
  load at the first bit after rest. At rest the loads carry 10 (IC1 + 4 uA), ~138 uA at the AGC
  code, but under data the diode loads' convexity raises their mean to ~192 uA through the CMFB,
  which needs ~10 ns. The first edge swings the pair ~130 uA before that, and the load falls to
  9 uA. After 50 ns the least load is 28.5-42 % at every corner. Not fixed; the trade-off follows.
- Ways to raise the rest current at codes 41-47, estimated and not kept: more fixed current (60-80
  uA a side) moves the AGC code up and adds only 8-17 % to the load. Load W/L 48 costs stage 2's
  tail ~100 mV at code 0 and ~20 mV at code 63, and stage 2's tail has only 12.8 mV to spare at
  ss_cold. Pair W/L 48 (M = 2) adds ~37 % to the load at the AGC code (still ~16 % margin), but
  also 3 dB a stage at code 0 (THD) and at code 44 (test step, err_db). A faster CMFB cannot
  follow a 0.5 ns edge and keep its overshoot at code 63 under 20 %.

## vga_stage, review of the first cut

The figures in these entries come from `signoff sim` runs of the named benches on the
schematic on 2026-12-23.

- IC1 sinks as 20/1 (ten 2/1 fingers) against an 8/4 diode: the two lengths copy at 0.74-0.81
  of the nominal 10, so at code 0 the PMOS sources had nothing left to give and were cut off
  (0.24 % of the load current at tt); the loads ran 13 % short at code 0 and the common-mode
  loop was open for codes 0-12 (vga_stage_op). Fix: diode, replica sinks and output sinks all
  of one 4/2 finger, sinks at 12 IC1; the PMOS sources then keep 10 IC2 + 2 IC1, 26 % of the
  load at code 0, and every load is within +/-2.3 % at codes 0-63 at the five corners.
- The common-mode step read 0 % overshoot at code 0 with the loop open, because the figure was
  clamped at 0. Fix: no clamp; the overshoot is taken after the return passes half the peak,
  and a residual 1 us after the step shows the loop alive (3 % of the peak at code 0, tt).
- The CMFB compensation and the tail-gate hold were MOS capacitors in depletion at a fifth and
  a half of their stated values. Fix: MIM capacitors, 0.30 pF and 2.48 pF; the CMFB's overshoot
  at code 63 is 13.5-14.0 % over the five corners.

## vga_stage, load current over mismatch

- The rows on the mean of each stage's two loads over 30 mismatch samples (vga_stage_op, the
  review's D7) miss at both ends of the law in CI's run of 902756a on the extracted stage:
  -8.3 to +8.6 % at code 0 and -14.1 to +28.5 % at code 63 (limit +/-5 %). Without the twins'
  own draws (the same run with mult = 1e8 on each twin finger, a copy of the tree) code 63
  still reads -12.4 to +21.9 %, so the error is in the stage, not in the probe.
- Cause, from benches/cmfb_mismatch.py (one schematic stage, 30 samples at tt, run on
  2026-12-23): the CMFB holds the outputs' common mode at the replica load's voltage, so
  every millivolt of offset between the outputs' loads and the replica, or in the CMFB's
  sense pair, moves the load current by gm/I of a load at 76 uA, in weak inversion at code 63.
  Sigma of the error at code 63 with mismatch in one group only: sense pair (2/1, four
  devices) 7.6 %, replica load (9.6/0.25) 5.9 %, the loads themselves 2.9 %, every other group
  1.2 % or less.
- Attempt 1, sense pair 4/2 (four times the area): sigma 6.3 % at code 63, -14.1 to +14.9 %;
  code 0 -8.6 to +3.9 %. One stage's bandwidth at code 63 976 to 885 MHz.
- Attempt 2, attempt 1 with the replica at the load's size and current (ten fingers at
  10 (IC1 + 4 uA)): sigma 5.2 %, -8.7 to +11.5 % at code 63; -6.3 to +2.8 % at code 0;
  882 MHz; 6 (IC1 + 4 uA) more a stage, 0.78 mA more for the two stages at code 0.
- Attempt 3, attempt 2 with the sense pair 8/4 (sixteen times the area): sigma 4.8 %, -7.5 to
  +11.0 % at code 63; -5.5 to +2.8 % at code 0; 631 MHz, under the stage-pole limit.
- Out of reach with this stage: the loads' own mismatch alone is 2.9 % sigma at code 63 on a
  +2.9 % mean, so 30 samples spread to ~+9 %, and halving it takes four times the load's area,
  whose capacitance sets the pole. Holding 5 % needs a CMFB that senses the load current
  rather than a replica's voltage, or a load current at code 63 far above 76 uA. None of the
  attempts is in the tree (none meets the row, and each costs bandwidth or current); the
  rows stay unmet in the pending list with the tree's figures.

## VGA offset over mismatch

- First cut, 30 mismatch samples at tt (typ): eye height held (152-167 mV) but the least load
  current under data fell to 6.6 % of its mean, and 7 samples were under 20 %. The load margin
  followed the output offset sample by sample (-41 to +34 mV): each stage's offset, amplified,
  splits stage 2's diode loads. Twice the device area would cut the offset only by 1.4.
  Fix: a slow offset loop around the VGA (vga_offset), planned and reviewed before it was
  built; with it the same samples give 31.5 % or more.
- The loop's first reference diode was a regular-Vt PMOS at 40 uA: it needs ~1.5 V of Vsg, so
  VR sat at 0.26 V and the integrator railed. Fix: lvt PMOS, 32/1, VR ~VDD - 0.68 V.
- Sense pair and mirror at L 2 and 4: the OTA's gain was ~40, so the loop left 13 % of a step
  at code 32 (loop gain ~8). Fix: L 8 for both; 8.6 % at code 32, 3.3 % at code 48, 1.4 % at 63.
- Sense tail as three 0.42/20 NMOS in series: the operating point failed at ss_cold (gmin and
  source stepping both failed) with the loop open or closed; any other size solved. Fix: four
  0.5/16 in series.
- Integrating capacitor to VSS: the review showed supply ripple above the loop's band would
  reach the output differentially, since VR follows VDD. Fix: the capacitor goes to VDD.

## Test mode at ss_cold

- Cause of the 0.9 dB error at ss_cold (testmode, tt and ss_cold, before the dcoc repairs):
  codes 8-32 read ~0.5 dB low and code 44 0.9 dB. With the mean-current loop running, the
  1 MHz reference rose 3 % (0.26 dB) over its loop-off value, from the loop's closed-loop
  peaking between 0.3 and 1 MHz; the test current was 2.1 % low at IPD = 1.2 V (0.18 dB); the
  rest came at code 44 alone.
- The test current read -2.1 % at IPD = 1.2 V at ss_cold (testgen_i): channel-length
  modulation of the 16/4 PMOS mirror. Fix: 32/8 units (same W/L); -1.27 % at ss_cold, +0.89 %
  at worst the other way (ff_cold, 0.9 V).

## Test mode over mismatch

- First record (`signoff sim` of testmode at tt, 10 samples, commit cb5af20): samples 6 and 10
  read 2.19 and 1.58 dB (limit 1 dB), the others 0.09-0.71 dB. In the failing samples the
  off half-steps stand well away from zero and grow with the code (sample 6: 40 mV at code
  44), and the on half-step adds the 40 mV step on top, where stage 2's diode loads are far
  from linear (at code 44 a load carries ~150 uA, and by hand at gm/I ~15/V 37 mV a side moves its current by about
  half). The reading then falls short of the 1 MHz gain, which runs with DC_EN = 1 and a
  settled VGA offset loop. The off level comes from offsets that no loop follows in the 8 us
  sequence: with DC_EN = 0 the mean-current loop drops its correction of the tia/tia_ref trip
  mismatch, and the VGA offset loop (about 1 kHz at code 32) keeps the correction it had for
  the AGC code while the code steps from 8 to 44.
- Attempt 1: tia_ref's assist source on the tia's own filtered bias (tia_match, 30 samples:
  trip-point sigma 2.8 to 2.2 mV, 3 sigma +/-6.5 mV). Testmode at tt over 10 samples (commit
  60cacd0, 2026-12-23): one sample misses, sample 9 at 1.68 dB (off level +33 mV at code 44;
  reading 1944 ohm against 2359 ohm at 1 MHz); the next is sample 4 at 0.88 dB, the others
  0.06-0.54 dB. Kept: it halves the misses and costs nothing (tia_ref's diode and RB are gone).
- Attempt 2, in a scratch copy of 0c91da9, not kept: tia_ref at half the tia's width (same
  fingers, twice as many; ~0.6 mA more). tia_match over 30 samples: trip-point sigma 2.2 to
  1.65 mV. Testmode at tt over 10 samples (2026-12-23): sample 9 still reads 1.65 dB, with
  its off level at +32.8 mV at code 44 against +33.4 mV before; the others 0.06-0.83 dB. So
  the trip mismatch is not what sets that sample's off level. What is left is the VGA's own
  offset at each code against the correction the VGA offset loop holds from the AGC code.
- Not yet tried: a test sequence that lets the VGA offset loop settle at each code. It
  changes the sequencer's timing, which the architecture fixes at three N_HOLD half-steps a
  code.

## dcoc (fourth cut: review repairs)

Figures from signoff sim runs of the named bench, or from scratch decks with the same corner
headers (marked scratch), made on 2026-12-23.

- V-I converter kept, with a lvt sink and lower RS (scratch loop and noise decks, v2): E4's headroom
  was met, but the V-I amplifier (follower, mirrors, bias sink) made 23 nA of the loop's 55 nA of
  noise at tt: its current noise reaches the sink amplified by 1 + 1/(gm RS) ~ 2.8 within the V-I
  loop's ~3 MHz bandwidth, and the follower's drain current enters VS at every frequency. The sink's
  own degenerated noise at the dark 10 uA (~28 nA) is a floor either way. Fix: no V-I loop; VC drives
  a degenerated lvt sink directly (transconductance 0.17 mS dark, 0.44 mS at 260 uA).
- A closed-loop inversion, T = H/(H0 - H) with H = Isink/VC, read 79/62 deg of V-I phase margin
  where a Middlebrook injection and an LC break at the sink gate both gave 88/81 deg (scratch, tt):
  feed-through and IPD's own AC voltage spoil H at MHz. Dropped with the V-I loop.
- Direct drive with a constant-current integrator tail: f_u at 5 uA spread 13.7-39 kHz over the
  corners (weak-inversion gm ~ 1/T, and the sink's transconductance at 15 uA too), against 20-100
  kHz (scratch, dcoc_loop copies). Fix: the tail from a beta-multiplier (constant gm, ~ln4/RB);
  dcoc_loop f_u at 5 uA now 28-45 kHz, at 200 uA 55-80 kHz.
- Ratioed mirrors drawn as one multi-finger diode (W = 0.5 N, nf = N) against a single 0.5 um
  output gave 1:8.3 for a nominal 1:14, and NMOS 4.2/10 against 0.42/1 gave 3.9 for 10 (scratch,
  tt): the kit's models treat a narrow single finger differently from fingers of a wide device.
  Fix: every ratio is built of equal unit instances (five 4/16 PMOS units a diode).
- Integrator output NMOS 1/20 at 0.75 uA went into triode under the dark VC (0.44 V) at ss_hot_rlow
  and left 2.7 mV of dark residual (scratch dcoc_loop). Fix: 2/20 (Vdsat <= 0.33 V); 0.86 mV.
- Standing source 8/4 with a 5/0.5 switch: 9.54 uA at ss_cold (IPD held at 1.2 V); the switch
  dropped 70-140 mV. Fix: 16/8 twins and a 40/0.5 switch with its body on its source; 9.80-10.05 uA.
  A lvt switch leaked 22 nA with DC_EN = 0 at ss_hot (limit 10 nA).
- Overload (1 mA, 100 ns, code 63): a series device in the integrator tail gated by the tia output
  froze the integrator, but switching the tail kicked REF by ~3 mV through the pair's gate
  capacitance, and the NMOS turn-round recovered ~0.4 us after the PMOS side, so VC still rose
  5-16 mV after the pulse (scratch overload deck). A PMOS equalizer D1-D2 gated by the tia side
  released too early (the tia output's last 0.2 V takes ~40 ns), and input RC filters made it worse.
  Fix: a detector on GN, a release node with fast attack and ~0.3 us release, and equalizers D1-D2
  (PMOS plus NMOS; the PMOS alone had ~0.1 V of overdrive at ss_cold and left 5 mV on VC there).
  Now 0.4-2.2 mV on VC and the output within 10 mV at the pulse's end at every corner.
- Noise of the DC_EN inverter's 0.5 um pull-down (3-5 nA) reached IPD through the standing
  switch's gate. Fix: 4/0.15.
- Standing switch 40/0.5 (chosen for its drop) took the chain's bandwidth at tt from 754 to
  694 MHz (scratch ac_max deck): a switch in triode puts its whole gate charge on IPD. Fix: 6/0.15
  with its body on its source (<= 40 mV at 10 uA); the new dcoc costs ~4 % of bandwidth against
  the first cut (754 against 786 MHz at tt), from the wider sink.

## gain_ctrl layout

- pfet fingers a half grid step off (drc, no corner). First build of layout/gain_ctrl.tcl:
  1040 licon.2 and mcon.2 spacing errors and 160 poly.4 (poly to diffusion) in the output
  mirror rows, all on the z strips shared by a 5/1 mirror finger and a 5/0.5 cascode finger.
  Cause: the generator centres its bounding box, poly head included, so a finger with only a
  top or only a bottom gate contact has its gate 0.1775 um off the cell origin for the pfet;
  the generator rounds that to 0.18 on its 5 nm grid, the script placed by 0.1775 rounded the
  other way, and the two cells' contact arrays on one strip fell 5 nm apart. Fix: offset 0.18
  for the pfet, 0.155 (exact) for the nfet, read from the generated cells.
- Dummy gate ties 0.05 um from the gate pad (drc m1.2, no corner). The tie from a dummy's
  gate pad to its own strip was drawn on the side away from the pad (side given as the
  dummy's place in the row, not the pad's place from the strip). Fix: pad_tie takes the side
  on which the pad lies; 8 KLayout and 56 Magic m1.2 errors gone.
- m3 under the m4 lane vias too small (drc m3.6, no corner). The via2 + via3 stacks that
  take XNC's drains (pc) down to the m4 lane left 0.14 um2 of m3. Fix: a 0.6 x 0.6 m3 pad at
  each stack.

## vga_stage layout

- Pair gate left floating (lvs, `signoff extract signoff/vga_stage.toml vga_stage`): the layout
  had one more nfet_01v8_lvt (TAIL to OUTN) with a gate net of its own. Cause: the bottom INP
  track ran to finger 15, the last A finger on top; below, A's last finger is 16. Fix: both INP
  tracks run to finger 16.
- Old drawing loaded under the new (drc 42 items, lvs VDD shorted to OUTP and OUTN, after a
  rebuild): `writeall force` had left vga_stage.mag in build/layout; the next run's
  `load vga_stage` read it back and painted the new wells over the old. Fix: the script
  writes only the GDS (subcells inside it), never .mag; the stale .mag files were removed.
- m2 notch at the second OUTP load half (drc met2.2 / KLayout m2.2, tt layout): the m3 stub's
  via2 pad stood 0.08 um from the well-ring via1 pad on the same 0.3 um track, leaving a notch
  0.01-0.04 um deep. Fix: stub moved to x = 110.0, clear of the ring via.
- OUTP and OUTN well junctions unequal (design, seen in the junction estimate at tt): with the
  loads as [A][B B][A] in three wells, the kit's pw2dn capacitance came to 23.7 fF on OUTP (two
  wells, more sidewall) against 19.3 fF on OUTN. Fix: four wells of one size, [A][B][B][A];
  both now 23.7 fF at tt. Cost: 1.65 um more deep n-well width, ~4 fF more on OUTN.
- Probe twins of the loads written as one nf instance (W = 24, nf = 10) read the extracted
  stage's load current +6.6 % at ss_hot (vga_stage_op): the kit's corner Vth shift has a 1/W term
  in the instance's width, which is one 2.4 um finger in the extracted netlist. Fix: twins drawn
  finger by finger (benches/twins.inc); every load row then holds on the extracted stage.
- The extracted core costs 22-27 % of the chain's bandwidth (ac_max, tt 754 to 553 MHz, against
  ~15 % expected): ~72 fF of wiring on each output and 116 fF on TAIL. Not repaired; listed.

## Sequencer reset test

- Reset test, first cut: every output bit of all three cases read unknown (unknown_outputs =
  45, direct Icarus run of tb/ormtia_seq_reset.sv) while a $display showed them known. Cause:
  Icarus 13's $isunknown returns 1 for a bit of an unpacked-array element selected by loop
  variables (outputs[k][b]), whatever its value. Fix: copy the element into a vector and compare
  each bit with 0 and 1 (!==).
- The reset test's first cut ran the three cases one after another on one sequencer, so the
  second and third started from registers that the first had set: an unreset register could
  show only in the first case (found on reading it, before any scratch run). Fix: one sequencer
  for each case, all starting together from power-up (x).
- Known limit, not mended (listed as pending): an unreset synchroniser stage (test_meta, in a scratch copy) reads
  unknown_outputs = 0. Its x reaches test_sync for one cycle, and the RTL's if/else takes the
  else branch on x (Verilog's x-optimism), so the outputs stay known in Icarus. The test catches
  unreset output registers (STEP_ID in the scratch copy: 12, 4 bits in each case).

## Routed sequencer (flow/)

- Timing report, first cut: `sta::find_corner` and `report_worst_slack -corner` do not exist in
  this OpenROAD (26Q2), which has scenes: the report script stopped (seq_flow). Fix:
  `sta::worst_slack_scene [sta::find_scene slow] max`, and report_checks -scenes.
- First cut with a 0.25 ns clock uncertainty for hold as well as setup: 18 hold endpoints at
  CTS and 17 hold buffers at the fast corner (make flow). The same-edge hold check has no jitter
  to cover; hold uncertainty is now 0.1 ns, setup 0.25 ns, and the flow inserts no hold buffer
  (hold slack 0.108 ns at fast, min RC).
- The flow timed RST_N and TEST as ordinary synchronous inputs, and RST_N went to every
  register unsynchronised, so its release was only as safe as the chip's timing of it. Fix: a
  two-flop reset synchroniser in the RTL (assert at once, release on a clock edge), and both
  inputs false-pathed in the SDC as synchronised; hold slack 0.110 ns, setup 13.2 ns
  (seq_flow, `signoff sim` on 2026-12-23).
- The flow's check_antennas report (reports/.../drt_antennas.log) is an empty file when clean,
  so it can't tell a clean run from a report that was never written. Fix: the figure is the
  flow's own last "ANT-0002 Found N net violations" line in 5_2_route.log, and figures.py fails
  unless it agrees with the pin count, with that report being empty or not, and with a second
  check_antennas on 6_final.odb (flow/reports.tcl).

## Sequencer self-checking bench

- First build of the checker library: `ngspice vlnggen tb/ormtia_seq_check.sv rtl/ormtia_seq.sv`
  wrote a library named `.so` (hidden, no base name). Cause: vlnggen takes the library's name
  from its first argument ending in `.v`, and there was none. Fix: tb/seq_bench.sh links the
  checker as cosim/ormtia_seq_check.v and passes that first (ormtia_seq_check.so).
- First run of benches/seq_bench.sp (plain ngspice, tt): every line of the .control section that
  used `{vdd}` failed ("vector vdd is not available") and failures printed empty. Cause: a
  .param is not substituted inside .control in a plain ngspice run. Fix: vsup = mean(v(vdd)).
- Same run: `sum()` does not exist in ngspice's control language, so the STEP and DONE counts
  were empty. Fix: mean(x) * length(x), rounded.
- A planted mutant with no STEP pulse (scratch copy, tt): each `meas ... when v(step)` failed and
  the reading lines that used it errored, so the figure would have been a crash, not a count.
  Fix: tstep is set to -1 before each measure (a failed measure keeps its old value); a missing
  pulse fails that sequence's four readings, and tb/seq_bench.sh treats only those measure
  errors as expected (any other ngspice error exits 1).
- Failure count, first cut 8 bits saturating at 255: the planted fourth-code fault read 255 (tt),
  hiding its true 288 CODE misses. Fix: 16 bits (pins_out 31 bits, inside the shim's 32).

## Verilog-A model

Figures from `signoff sim signoff/ormtia.toml model` runs (core extracted), or from scratch decks
under build/dev of the model clone that use the corner's header and cells from signoff; "scratch"
marks the latter.

- Stage gain as sqrt((IC2 + 4 uA)/(IC1 + 4 uA)) times one fitted scale missed the stage's own AC
  gain by up to 1.9 dB a stage at the law's ends (scratch, tt, stage 1 inside the chain's blocks):
  the measured stage spans 23.2 dB against the square law's 20 dB. With the fixed current fitted
  (1.7 uA in place of 4) the miss was still 0.38 dB a stage, and +0.18 dB at mid code, so the two
  stages alone would have used 0.4 of the 0.5 dB at code 32. Cause, from the pair's and loads' op
  at codes 0, 32, 63 (schematic stage, tt): gm/I runs from 18.4/V at 69 uA to 7.7/V at 710 uA (the
  lvt 24/0.25 devices are in moderate inversion over the law, gm ~ I^0.72 at the low end and
  I^0.52 at the top), and the output conductance (pair, PMOS source, load, sink) takes 4.5 % of
  the load's gm at code 0, 6.7 % at code 32 and 24 % at code 63. A power law with a free exponent
  fitted to 0.10 dB but made the pair's tail copy 1.5 and the scale 0.78 when both were free. Fix:
  gain = gm(Ip)/(gm(Il) + lambda (Ip + Il)), gm from the EKV interpolation, with the design's
  ratios (10 IC, 40 uA fixed, M = 1) and three fitted values (specific current, lambda, tail copy):
  0.02-0.04 dB a stage at every code and corner, tail copy 0.94-0.99.
- The TIA fitted on the tia_ac circuit alone (OUT, 35 fF loads) put the model's code-63 bandwidth
  8 % above the chain's (635 against 588 MHz, tt); adding dcoc and testgen on IPD raised the 1 MHz
  figure by 0.17 dB instead of lowering it, because the mean-current loop lifts OUT by ~2 % near
  1 MHz. Cause: stage 1 takes REF - OUT, and REF follows OUT by ~2 % at 1-5 MHz through the dcoc
  pair's gate capacitance (its tail follows INN) against REF's 18 pF. Fix: the TIA bench carries
  dcoc (DC_EN = 1), testgen and the wire loads, and the fit takes OUT - REF; the blocks' product
  then lands within 0.01-0.013 dB of the chain at every code (tt), and the code-63 bandwidth 3 %
  above it.
- Bench run: a `wrdata blocks_sweep_$c.txt` line in a foreach made ngspice look for a variable
  named c.txt (Error: c.txt: no such variable), and the bench stopped as it must. Fix: {$c}.
- Process: `signoff sim ... gainlaw --corner tt` without `--samples 0` also ran the 30 mismatch
  samples that the gain_law_range_mismatch row asks for at tt; stopped after 15. Every run since
  passes `--samples 0`, and so does `make model-check`.
- Not fixed (no row): the model's chain bandwidth sits 3-5 % under the transistors' at code 63
  (567 against 588 MHz at tt, 439 against 454 at ss_hot_rlow) and 5-7 % under at code 32. The
  blocks' own responses multiply to the chain's within 0.4 % (586 against 588 MHz, tt), and each
  stage's fitted pole lands on its measured one at code 63 (stage 1 890 MHz), so the loss is the
  TIA's second-order fit: it reaches -3 dB at 1137 MHz where the tia circuit does at 1169 MHz
  (tt), whose response stays flatter and then falls faster than two poles can. A single output
  capacitance a stage, averaged over codes 0, 32 and 63, had put code 63 2.8 % over (604 MHz)
  only because stage 1's pole came out 10 % high there; stage 2's Miller capacitance (10.5-13.4
  fF) now carries that code dependence.

## AGC settling record (bench loop around the model)

All on the bench loop around the Verilog-A model (benches/agc.sp, benches/agc.py), fit of tt.

- Detector's operating point singular (agc, tt). Tried: a peak and a valley follower, each
  max(v - peak, 0)/t_attack + min(v - peak, 0)/t_release. Cause: at the operating point
  v = peak, where both terms have zero slope, so ngspice found node peak singular and gmin
  stepping failed. Fix: the release term linear in v - peak (no dead slope); later the
  detector was replaced (next note).
- Peak detector's ripple larger than the dead band (agc, tt). Tried: peak - valley with a
  0.5 ns attack and a 200 ns release. Cause: the release droops ~9 % over PRBS7's 7-bit
  runs, so the detected swing rippled ~30 mV on 200 mV, over the 24 mV dead band; the
  integrator crept and the code hunted 56-57 at the first level. Fix: a rectifier-average
  detector, 2 |OUTP - OUTN - midline| through 100 ns, the midline through 1 us; ripple of a
  few mV, and the mean-current loop's slow offsets after a power step still drop out.
- Final code reached 5 us late (agc, tt, fall to level 4). Cause: code 35 gave 187 mV,
  just under the dead band's edge (188 mV), so the integrator crossed to code 36 at ~1 mV
  of error; a check that the code holds over the level's last 1 us failed. The quantised
  loop has this by nature where a level's target falls near a band edge. Fix: settled
  means within one code (the record's criterion), held over the last 1 us; the code at
  the level's end is the settled code.
- Codes read as 34.9999999 (agc, tt): linearize interpolates, so |code - final| <= 1 missed
  by rounding and a 1250 ns settling read 5027 ns. Fix: codes rounded before comparing.
- Bench's error scan tripped on a node (agc, tt): a node named error printed in ngspice's
  operating-point listing as a line starting "error". Fix: node renamed deviation.
- Law file with every code 0 (agc, tt): the control loop's variable code was shadowed by the
  node vector code of the AC plot. Fix: the loop variable renamed word.
