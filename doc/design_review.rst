Design review
=============

The plan was reviewed on paper twice, before any circuit was drawn (D1 to D12) and while the
first cut was being built (R1 to R4). The first cut was then reviewed as built (E1 to E12). The
plan of the offset loop added after that review was reviewed on paper before the loop was built
(V1 to V7). The chain as built was then reviewed as a whole (S1 to S15), the plans of its
second revision on paper (P1 to P4), and the repaired offset loop's plan on paper before it was
built (O1 to O8). The figures of the D, R, V, P and O cases are hand calculations on the plans,
not simulations; those of the S cases come from short runs. Each table gives the failing case,
its severity, the fix or the reason for none, and the run that covers it. The results section
gives each case's rows with their figures from one sign-off run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The specification gives the squarer's k as 4 I0/Ibias. Taken literally
       (I0 = 0.1375 Ibias) it makes the u^2 term twice too large, and the law bends at
       u = 0.55, which gives ~16 dB of range against the 30 dB row.
     - High
     - k = Ibias/(4 I0) = 0.55, with I0 = 10 units and Ibias = 22 units.
     - gain_ctrl_k (fitted k)
   * - D2
     - The 50 uA mean photocurrent reaches stage 1 as an offset. It cuts its loads off near
       code 61 and gives ~-33 dBc of HD2 at code 0.
     - High
     - A mean-current loop (dcoc) sinks the mean at IPD, and is off in test mode.
     - typ (eye), thd (with the mean)
   * - D3
     - The replica's output noise was filtered at 0.2-0.6 GHz, not 50 MHz, which gives
       ~90-160 nA input-referred.
     - High
     - Self-biased replica and a ~1 Mohm, ~20 pF low-pass to REF.
     - noise (share of each block)
   * - D4
     - A PMOS source of 31.5 Ilsb with NMOS sinks gives (31.5 - code) Ilsb, so code 63 is
       the least gain.
     - High
     - The DAC drives (code - 31.5) Ilsb into ICTRL.
     - dac_sign, gainlaw (slope)
   * - D5
     - The output fell with light, and a magnitude reading would hide a swapped sign.
     - Medium
     - The TIA drives stage 1's INN, and REF drives INP.
     - ac_max (light_step_mv), testmode (signed readings)
   * - D6
     - Loads with their body at VSS leave stage 2's tail ~85 mV and the follower tails
       ~50 mV at ss_cold.
     - High
     - Loads and followers in isolated p-wells with body to source, and a TIA trip point of
       at least 1.05 V.
     - vga_stage_op, outbuf_ac at ss_cold
   * - D7
     - The load current at code 63 was the remainder of two large currents, so a 7.7 %
       tail shortfall cuts the loads off.
     - High
     - A CMFB against a replica load carrying c IC1/2.
     - vga_stage_op (load current at codes 58-63). Over mismatch the mean of a stage's loads
       at codes 0 and 63 is unmet and pending, out of reach with this CMFB (the design
       failures, section vga_stage, load current over mismatch).
   * - D8
     - The stage output capacitance was taken at half its value. The chain then reaches
       only ~280 MHz at ss_hot.
     - Medium
     - A 130 fF budget, PMOS sources sized for drain area, and each stage at 650 MHz or more.
     - vga_stage_ac, ac_max at ss_hot
   * - D9
     - The corners paired the resistor corner with the process the easy way, and noise and
       THD were each missed at one untried crossing.
     - Medium
     - Five corners, with ss_hot_rlow and with ff_cold at res high.
     - every row at the five corners
   * - D10
     - A model built from k, the gm ratios and the poles alone is off by 1.3-1.5 dB at
       ff_cold and ss_hot.
     - Medium
     - The model also takes the TIA's Z and the buffer's gain at each corner.
     - model (model_mid_code)
   * - D11
     - Test-mode readings at code 4 sat under the simulator's default tolerance, and a code
       change moves the outputs' common mode just before a reading.
     - Medium
     - Codes 8, 20, 32 and 40 (44 until stage 2's compression moved it), each read off, on
       and off, at reltol 1e-5.
     - testmode_floor
   * - D12
     - With u within +/-1.19 the ideal law spans 44.6 dB, so the 45 dB stretch was out of
       reach by construction.
     - Low
     - Ilsb = IREF/11, u within +/-1.30, 49.1 dB ideal. Later IREF/10 (u within +/-1.43),
       because the fixed stage current narrowed the built law (the design failures,
       section dac).
     - gainlaw at every corner

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At code 63 stage 2's loads carry ~36 uA a side against ~600 uA in the pair, so
       ~6 mV of offset at stage 1 cuts a load off. dcoc can only sink and senses REF - TIA
       alone, so it cannot correct it. The gain and bandwidth rows run without mismatch.
     - High
     - dcoc corrects both ways on a standing 10 uA at IPD, and tia_ref's bias shares the
       tia's diode (tia_match over 30 mismatch samples). A correction sensed after the VGA,
       which would also take stage 1's own offset, is not built.
     - ac_max over 30 mismatch samples, offset
   * - R2
     - No bench shows the stability of the CMFB, dcoc or TIA loops. An .ac or .noise run
       returns finite figures for an unstable circuit, and code 63 runs in transient only at
       tt.
     - High
     - Stability benches at every corner: CMFB step at codes 0, 32 and 63, dcoc loop unity
       gain at 5 and 200 uA, and TIA peaking.
     - vga_stage_cm, dcoc_loop, tia_ac
   * - R3
     - No judged bench receives data, so a dcoc loop that is too fast at one corner would
       wander the baseline and still pass every row.
     - Medium
     - The typ eye bench runs at every corner.
     - typ
   * - R4
     - The junction of the isolated p-wells to the deep n-well loads the VGA outputs and is
       in no netlist.
     - Medium
     - outbuf's schematic carries it as the kit's p-well to deep n-well capacitance,
       because the kit's diode model stalls .op and transients. vga_stage is drawn, and its
       extracted netlist has the junction only as Magic's area term (~5 fF an output against
       18-30 fF), which stays open in signoff/pending with a check of 25 fF added an output.
     - vga_stage_ac, ac_max

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - vga_stage's IC1 sinks (20/1 copies of an 8/4 diode) carried 0.74-0.81 of 10 IC1. At
       code 0 the PMOS sources were cut off and the loads ran 12-19 % short, so the
       common-mode loop was open for codes 0-12.
     - High
     - IC1 mirror built of one 4/2 finger, with the sinks at 12 IC1, so the PMOS sources keep
       10 IC2 + 2 IC1.
     - vga_stage_op (load current at codes 0, 6, 12 and 58-63, PMOS source at code 0)
   * - E2
     - The code-0 common-mode row passed a dead loop. Its residual equalled its peak, and the
       overshoot was clamped to 0.
     - High
     - Residual rows 1 us after the step, and the overshoot measured after the return passes
       half the peak, with no clamp.
     - vga_stage_cm (cmfb_residual_code0/32/63)
   * - E3
     - The CMFB's "1.3 pF" was a regular-Vt PMOS in depletion (0.25-0.29 pF), the tail hold
       "2.5 pF" was 1.2-1.9 pF, and the TIA's "30 pF" 19-20 pF.
     - High
     - MIM capacitors in vga_stage (0.30 pF, 2.47 pF). MOS capacitors elsewhere are held in
       inversion, and each comment gives the value at its bias.
     - vga_stage_cm, thd
   * - E4
     - The mean-current sink saturated at 220 uA at 1.71 V, and REF - OUT reached 36 mV at
       260 uA.
     - High
     - Headroom for the sink. The range is stated as 5-250 uA.
     - dcoc_loop at 250 uA
   * - E5
     - The V-I converter's own loop had no row.
     - Medium
     - A row on its phase margin. The V-I loop was later taken out, and VC now drives the
       sink directly (the design failures, section dcoc, fourth cut (review repairs)).
     - dcoc_loop (phase margin, dark and at 250 uA)
   * - E6
     - The standing 10 uA source gave 8.7-9.3 uA, because its switch left it in triode.
     - Low
     - A wider switch, and a row on the standing current.
     - dcoc_loop
   * - E7
     - Comments and documents disagreed with the devices (V-I pair region, tail copy ratio,
       the datasheet's load-margin statement, a bench name that did not exist).
     - Low
     - Each corrected.
     - reading
   * - E8
     - A 2 us supply ramp at code 32 railed the integrator, which took 110-115 us to settle.
     - Medium
     - A start-up row.
     - power_up
   * - E9
     - Outside signoff (without ngbehavior=hsa) plain ngspice stopped at ss, 85 C on a
       negative Vsat in gain_ctrl's XNC.
     - Low
     - The README says how to run a deck outside signoff.
     - reading
   * - E10
     - The mean-current loop was the largest share of the noise at max gain (80-133 nA), and
       a short overload charged its integrator for microseconds.
     - High
     - Its share held under 50 nA at every corner, and recovery from 1 mA for 100 ns under
       1 us.
     - noise (in_dcoc_na), overload
   * - E11
     - Stepping the code down under data starved the loads for ~8 ns. The tail followed IC2
       in 10 ns and the IC1 sinks in 40-60 ns, and the gain spiked ~4 dB.
     - Medium
     - A code-step bench. A step of one code keeps the eye open.
     - codestep
   * - E12
     - At power-up the integrator's capacitor to VDD carried VC up with the supply, so the
       sink started fully on.
     - Medium
     - The loop starts from its rest state.
     - power_up

Review of the offset loop's plan
--------------------------------

Mismatch runs of the first cut showed the VGA's own offset, amplified, cutting the least load
current under data to 6.6 % of its mean (the design failures, section VGA offset over
mismatch). The plan added a slow loop, vga_offset, from stage 2's outputs to stage 1's
outputs. It was reviewed on paper from the specification and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The sense pair's gates (4/8 each) put 60-180 fF on stage 2's outputs and move their
       pole from ~550 to 325-440 MHz. The data swing also cuts the pair's gain to ~0.2.
     - High
     - 1 Mohm res_high_po in series with each gate (~56 kohm of distributed RC at 500 MHz).
     - vga_stage_ac, ac_max
   * - V2
     - VI's window closes at 1.71 V with a 1.26 V common mode, where the integrator's floor
       meets VR.
     - Medium
     - Not a real case, since the 1.26 V common mode comes with 1.89 V. VI's room is a row.
     - vga_offset_loop (vi_room_mv_code63 at every corner)
   * - V3
     - The correction's range is short at code 0. A 3-sigma offset needs 100 uA, against
       40 uA on the negative side.
     - Medium
     - Accepted. The loop clamps at low codes, where the VGA's gain of ~0.1 keeps offsets
       small, as the block's header states.
     - typ over mismatch
   * - V4
     - Supply ripple above the loop's band reaches the output differentially, with VI held to
       VSS and VR following VDD.
     - Medium
     - The integrating capacitor went to VDD, so VI followed VDD as VR does; since the
       second revision it lies from VI to VR (S12), which keeps the ripple common mode.
     - supply_rejection_100k, _1m, _10m, _100m
   * - V5
     - Stage 1's common-mode budget is 80 uA a side at full correction, not 40.
     - Low
     - PMOS source budget checked with the loop in place.
     - vga_stage_op (pmos_pct_code0)
   * - V6
     - The correction's noise is ~2.7 times the plan's figure.
     - Low
     - None, since it stays a small share.
     - noise
   * - V7
     - The correction devices load stage 1's outputs with 15-20 fF, not 10.
     - Low
     - None, since it is counted in the stage-pole row.
     - vga_stage_ac

Review of the built chain
-------------------------

The chain as built at commit 7407745, with every row of the specification met at five corners,
was reviewed as a whole (S1 to S15), each fault confirmed by a short run of one bench at one
corner (the review's figures are those runs'). S16 was found later, at a fast and hot corner, and S17 over mismatch. S4 to S10 are the next revision's (matching as
drawn, a model that predicts the law, logic checks that can fail) and stand open here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - 1 V of AC on VDD, 50 uA of mean light, code 63, tt: 237 nA of input-referred current
       per mV of supply, flat from 0.1 to 100 MHz, at every code. OUT followed VDD by ~0.19
       through the inverter PMOS's gm, while REF is low-passed to VSS at 9 kHz.
     - High
     - No PMOS gate on IN: the gain NMOS under an NMOS cascode, its current from a cascoded
       PMOS source into the cascode node and a small long source into OUT, the biases
       filtered at 4-9 kHz (the filters that follow VDD over an n-well at VDD). tia_ref
       copies it at 1/4 on the same biases. A departure from the specification's words
       "inverter-based": the input device is an NMOS alone.
     - supply_rejection_100k, _1m, _10m, _100m (code 63, every corner)
   * - S2
     - 100 ns pulses of 150-500 uA at code 63 took 2.7-3.6 us to clear (the hold fired only
       on an absolute GN below ~0.6 V, ~600 uA), and 300 uA for 1 us ~23 us.
     - High
     - A trigger on REF - GN from two matched followers with RD in REF's (226-263 uA of
       light over the corners, beyond the largest data's ones at 200 uA), a timed hold of
       1.3-1.6 us, then a forced run of 5.5-7 us before it may fire again; the integrator's
       output switched off VC while it holds.
     - overload_recovery_1000ua, _500ua, _300ua, _300ua_1us, _150ua;
       overload_no_hold_data_code0, _agc; dcoc_acquire_200ua_code0, _code63
   * - S3
     - Dark, code 0 to 63: -29.8 mV at the output 2 us on, within 10 mV only after ~19 us;
       light at code 63 winds the loop up. The eye row was blind to where zero sits.
     - Medium-High
     - The loop's repair was planned and reviewed first (O1 to O8): a correction at stage
       1's input in ratio to its tail, rest below code 32, a hold on the input side, a gear
       for ~3 us after CODE5 rises; dcoc runs six times faster while the same window is
       open (O8). A row on the eye against a zero threshold.
     - offset_after_code_0to63, _63to0, _20to50; offset_after_light; eye_about_zero
   * - S4
     - The kit's length-of-diffusion stress, which no extraction here sees, puts the loads
       +15-19 % off at code 63 and 2.35 mV of offset on stage 1's pair.
     - High
     - Open: the next revision (dummies on the devices' own diffusions, the quad
       interleaved, a 'tool:' row with its own check).
     - none yet
   * - S5
     - The model's stage parameters are fitted to the chain's own 64 codes, so its agreement
       rows compare a fit with its data.
     - High
     - Open: the next revision (parameters from block benches, the law a prediction).
     - none yet
   * - S6
     - The sequencer bench sets its own hold count, so a wrong default in the RTL passed.
     - Medium
     - Open: the next revision.
     - none yet
   * - S7
     - No planted fault fails a model figure.
     - Medium
     - Open: the next revision.
     - none yet
   * - S8
     - The flow reads setup at slow and hold at fast only, and not its unconstrained
       endpoints.
     - Medium
     - Open: the next revision.
     - none yet
   * - S9
     - Layout capacitance on vga_stage's outputs: 203 to 290 fF, pole 1104 to 765 MHz at
       ss_hot_rlow (707 MHz with the missing well junction).
     - Medium
     - Open: the next revision (the IC1 mirror folded, mirror-image routing).
     - stage_pole_code63 (met as extracted); the 'tool:' row on the well junction
   * - S10
     - The input side is undrawn: 5 fF of estimated wiring on the tia's IN and OUT, and the
       trip-point mismatch set by tia_ref's devices.
     - Medium
     - Open: the next revision (tia and tia_ref drawn as one cell).
     - tia_trip_mismatch (schematic)
   * - S11
     - Long runs: dcoc's droop of ~0.13 % a bit closes the eye after a long run; no line
       code is stated.
     - Low
     - A bench with 32-bit runs of ones and zeros in the PRBS7 stream at the AGC's code; the
       datasheet states the longest run.
     - eye_32bit_runs
   * - S12
     - vga_offset's capacitor started at VDD: +58 mV of overshoot at power-up.
     - Low
     - The capacitor from VI to VR, starting from rest.
     - power_up, power_up_overshoot (printed)
   * - S13
     - Comments that disagreed with their devices (dcoc's output mirrors, Y against CX, RX at
       ss_cold, the CMFB quad's dummies, offset.sp).
     - Low
     - Said again from the devices at their bias, with the figures over the corners.
     - none (comments)
   * - S14
     - Headroom rows read at a fixed input bias; the CMFB tail 48 mV over Vdsat at ss_cold;
       dcoc's residual 2.01 mV at 260 uA.
     - Low
     - Rows read where the chain puts the inputs; the CMFB tail resized and given a row;
       the residual read at 260 uA.
     - stage1_tail_headroom_code63, follower_tail_headroom, cmfb_tail_headroom_code0,
       dcoc_residual_260ua
   * - S15
     - The datasheet left out the output common-mode range, IREF's compliance and what TEST
       held high after DONE does; the model holds some figures at tt only.
     - Low
     - The datasheet's three parts written; the model's part is S5's.
     - iref_pin_voltage; the datasheet's output common-mode table
   * - S16
     - ff, 85 C: the window's idle lvt pull-ups outleak their 69 nA pull-down, so UNS stays
       high in the dark and gears dcoc for good.
     - Medium
     - Pull-ups lvt 0.42/4, comparator tails x4; a sixth corner, ff_hot_rclow.
     - window_pullup_leak, window_trip_least, window_quiet rows; noise_max_gain_5ua
   * - S17
     - tt over 30 mismatch samples: the window's least trip threshold falls to 4.7 mV, six
       samples under the 8 mV that the largest data's ripple (3.1-4.9 mV at the corners) is
       held under, so a sample can gear dcoc under normal data.
     - Medium
     - Open: not attempted. The gear stayed off under the largest data in 12 samples at tt.
     - window_trip_least_mismatch (missed, listed)

Review of the second revision's plan
------------------------------------

The plans for the repairs were reviewed on paper, from the specification and the plans alone
(P1 to P4); the figures are the reviewer's hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The AGC's window comparator is not offset-proof: +20.5 mV of offset narrows a 1.2 dB
       window to 0.85 dB, and the loop toggles between two codes.
     - High
     - Open: the AGC mode, built after the next revision, auto-zeroes its comparator.
     - none yet (no AGC mode)
   * - P2
     - A single min-hold reads output DC as amplitude after a light step.
     - High
     - Open: the AGC mode sums both sides' holds and waits for dcoc after DC_EN rises.
     - none yet (no AGC mode)
   * - P3
     - An overload trigger low enough for 150 uA sits inside normal data and would latch
       the loop in acquisition or bias its mean.
     - High
     - The trigger sits beyond the largest data's ones; the 150 uA pulse has its own, longer
       limit.
     - overload_no_hold_data_code0, _agc; overload_recovery_150ua
   * - P4
     - A split REF capacitor leaves ~100 nA/mV at 100 MHz, since OUT's supply gain turns by
       +20-24 degrees there.
     - High
     - OUT's own supply gain cut at the source (S1); no split capacitor.
     - supply_rejection_100m (every corner)

Review of the offset loop's second plan
---------------------------------------

The repaired offset loop (S3) was written as a short plan and reviewed on paper by one
reviewer given the specification and the plan alone (O1 to O8); the circuit then built
departs from the plan where the cases below say.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - The overload hold on stage 2's outputs is one-sided against offsets: an offset past
       its window holds the loop for good, with nothing left to null it.
     - High
     - No hold on stage 2. The hold is a window on REF - tia OUT, the input side, where the
       VGA's own offset never shows, with DC_EN high only.
     - offset_after_light_20us (printed), power_up
   * - O2
     - A gear that raises the sense tail collapses a fully differential integrator's common
       mode, since its loads do not follow.
     - High
     - The integrator built single-ended, a 5T pair with its own mirror and the cap from VI
       to VR; the gear adds tail current only.
     - offset_after_code_0to63 (every corner)
   * - O3
     - The gear is too slow to undo the mismatch state carried from rest: at code 63 the
       rest offset reaches tens of mV over samples.
     - High
     - Gear at fu x13 for ~3 us; the rows at the corners are met. Before the gear, 5
       mismatch samples at tt read -35.8 to +58.1 mV 2 us after 0 to 63; no mismatch run
       of the step was made with the gear. A gear scaled with the code is left out.
     - offset_after_code_0to63 (corners; no mismatch row)
   * - O4
     - A held state below code 32 leaks through the off device and is not known.
     - Medium
     - Below code 32 VI returns to VR (rest, tau ~10 us), a known state.
     - offset_after_code_20to50, offset_after_code_63to0
   * - O5
     - The gear's one-shot and the code's settling are not ordered: the gear may end before
       stage 2 leaves saturation.
     - Low
     - The gear fires on CODE5 rising, for ~3.7 us, longer than the chain's settling.
     - offset_after_code_0to63
   * - O6
     - The mismatch budget leaves out the loads' and PMOS sources' terms.
     - Low
     - Accepted: no mismatch row on the steps; the samples' figures are in the design
       failures.
     - none (design failures)
   * - O7
     - The plan's test-mode case used code 44; the sequencer's top test code is 40, where the
       loop is slower.
     - Low
     - None needed: test mode runs with DC_EN low and no gear; the test-mode rows hold.
     - test_mode_error, test_mode_error_mismatch
   * - O8
     - 5 us after 50 uA of light the output carries dcoc's acquisition (+78.7 mV with the
       loop frozen); no offset loop can remove it within dcoc's 20-100 kHz unity gain.
     - Medium
     - An acquisition gear in dcoc, outside the plan: while vga_offset's window sees the
       input side unsettled (its filter cut to ~2.5 us), with DC_EN high and no overload
       hold, five more output units make the integrator six times faster; in steady state it
       is the same loop, so its unity-gain rows hold.
     - offset_after_light; dcoc_gear_quiet_data_code0, _agc

Results
-------

Each case's rows, with the figure at tt and at the worst corner (or the range over the
mismatch samples), from the sign-off run named below. Where no row shows a case, its line
says what does.

.. tables: review

Generated by doc/tables.py from the CI run (bash .ci/run, empty HOME) in a clean clone of commit 88e4d85 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Case
     - Row
     - Figures (tt; worst or samples)
     - Status
   * - D1
     - squarer_k
     - 0.562; 0.573 (ff_cold)
     - met
   * - D2
     - main_function
     - 171 mV; 159 mV (ff_cold)
     - met
   * - 
     - eye_load_margin
     - 35.7 %; 33.5 % (ss_cold)
     - met
   * - 
     - thd_min_gain
     - -39.0 dBc; -34.2 dBc (ff_cold)
     - met
   * - D3
     - replica_noise_share
     - 12.9 nA; 18.6 nA (ss_hot_rlow)
     - met
   * - D4
     - dac_code0_negative
     - -31.9 uA; -32.5 uA (ff_hot_rclow)
     - met
   * - 
     - dac_code31_negative
     - -0.600 uA; -0.553 uA (ff_hot_rclow)
     - met
   * - 
     - dac_code32_positive
     - 0.397 uA; 0.307 uA (ss_cold)
     - met
   * - 
     - dac_code63_positive
     - 31.5 uA; 32.2 uA (ff_hot_rclow)
     - met
   * - D5
     - light_raises_output
     - 84.6 mV; 66.9 mV (ff_hot_rclow)
     - met
   * -
     - every test-mode reading is positive (testmode prints each)
     -
     -
   * - D6
     - stage2_tail_headroom_code63
     - 276 mV; 106 mV (ss_cold)
     - met
   * - 
     - stage1_tail_headroom_code63
     - 230 mV; 133 mV (ss_cold)
     - met
   * - 
     - follower_tail_headroom
     - 386 mV; 194 mV (ss_cold)
     - met
   * - D7
     - load_current_code58
     - 1.87 %; 4.08 % (ff_hot_rclow)
     - met
   * - 
     - load_current_code63
     - 2.36 %; 4.76 % (ff_hot_rclow)
     - met
   * - 
     - load_current_code0_mismatch
     - -8.93 to 5.53 %; 30 samples, 11 outside
     - missed, pending
   * - 
     - load_current_code63_mismatch
     - -15.5 to 21.6 %; 30 samples, 26 outside
     - missed, pending
   * -
     - over mismatch, out of reach with this stage's common-mode loop: three attempts in the design failures (vga_stage, load current over mismatch)
     -
     -
   * - D8
     - stage_pole_code63
     - 909 MHz; 789 MHz (ss_hot_rlow)
     - met
   * - 
     - bandwidth_max
     - 544 MHz; 450 MHz (ss_hot)
     - met
   * - D9
     - every row runs at the five corners; make crossings runs the crossings they leave out (datasheet, corner crossings)
     -
     -
   * - D10
     - model_mid_code
     - 0.0378 dB; 0.0524 dB (ss_hot)
     - met
   * - D11
     - test_mode_floor
     - 0.0012; 0.0017 (ff_hot_rclow)
     - met
   * - D12
     - gain_law_range_stretch
     - 45.4 dB; 44.7 dB (ff_hot_rclow)
     - missed (stretch)
   * - R1
     - transimpedance_max_mismatch
     - 76.8 to 80.1 dBohm; 30 samples, 0 outside
     - met
   * - 
     - bandwidth_max_mismatch
     - 517 to 580 MHz; 30 samples, 0 outside
     - met
   * - 
     - output_offset
     - -8.35 to 8.77 mV; 3sigma of 30 samples
     - reported
   * - R2
     - cmfb_overshoot_code63
     - 15.8 %; 16.0 % (ss_cold)
     - met
   * - 
     - dcoc_loop_peaking
     - 0.178 dB; 0.238 dB (ff_cold)
     - met
   * - 
     - dcoc_phase_margin_dark
     - 88.6 deg; 87.9 deg (ff_cold)
     - met
   * - 
     - tia_peaking
     - 0.0000 dB; 0.693 dB (ff_hot_rclow)
     - met
   * - R3
     - main_function
     - 171 mV; 159 mV (ff_cold)
     - met
   * - 
     - eye_width
     - 2496 ps; 2495 ps (ff_cold)
     - met
   * - R4
     - stage_pole_code63
     - 909 MHz; 789 MHz (ss_hot_rlow)
     - met
   * -
     - the extracted stage carries Magic's p-well junction as an area term only (pending: well_junction_extraction)
     -
     -
   * - E1
     - load_current_code0
     - -1.55 %; -3.32 % (ss_cold)
     - met
   * - 
     - load_current_code6
     - -1.54 %; -3.48 % (ss_cold)
     - met
   * - 
     - load_current_code12
     - -1.49 %; -3.62 % (ss_cold)
     - met
   * - 
     - pmos_source_code0
     - 25.9 %; 25.4 % (ff_cold)
     - met
   * - E2
     - cmfb_residual_code0
     - 3.80 %; 5.64 % (ff_hot_rclow)
     - met
   * - 
     - cmfb_residual_code32
     - 1.80 %; 2.25 % (ff_hot_rclow)
     - met
   * - 
     - cmfb_residual_code63
     - 0.539 %; 0.582 % (ff_hot_rclow)
     - met
   * - E3
     - cmfb_overshoot_code0
     - 3.10 %; 4.57 % (ff_cold)
     - met
   * - 
     - thd_min_gain
     - -39.0 dBc; -34.2 dBc (ff_cold)
     - met
   * -
     - MIM capacitors; each capacitor's comment gives its value at every corner
     -
     -
   * - E4
     - dcoc_residual_250ua
     - 0.520 mV; 1.26 mV (ss_hot)
     - met
   * - 
     - dcoc_unity_gain_250ua
     - 78.4 kHz; 91.7 kHz (ff_hot_rclow)
     - met
   * - 
     - dcoc_start_up_250ua
     - 14.9 us; 23.9 us (ss_cold)
     - met
   * - E5
     - dcoc_phase_margin_dark
     - 88.6 deg; 87.9 deg (ff_cold)
     - met
   * - 
     - dcoc_phase_margin_250ua
     - 85.5 deg; 84.8 deg (ff_cold)
     - met
   * - E6
     - dcoc_standing_current
     - 9.98 uA; 9.84 uA (ss_cold)
     - met
   * - E7
     - comments and documents, by reading
     -
     -
   * - E8
     - power_up
     - 221 us; 268 us (ss_cold)
     - met
   * - 
     - power_up_residual
     - -0.404 mV; -1.23 mV (ff_hot_rclow)
     - met
   * - 
     - power_up_code32
     - 228 us; 162 (ss_hot_rlow) to 250 (ff_cold)
     - reported
   * - E9
     - README: decks run outside signoff need the .spiceinit that signoff writes
     -
     -
   * - E10
     - dcoc_noise_share
     - 38.7 nA; 42.0 nA (ss_hot_rlow)
     - met
   * - 
     - overload_recovery
     - 32.6 ns; 38.4 ns (ss_hot)
     - met
   * - 
     - overload_loop_residual
     - -0.504 mV; -1.23 mV (ff_hot_rclow)
     - met
   * - E11
     - code_step_up_eye
     - 188 mV; 160 mV (ff_hot_rclow)
     - met
   * - 
     - code_step_down_eye
     - 184 mV; 158 mV (ff_hot_rclow)
     - met
   * - E12
     - power_up
     - 221 us; 268 us (ss_cold)
     - met
   * - 
     - dcoc_start_up
     - 15.6 us; 20.8 us (ss_cold)
     - met
   * - mismatch
     - eye_height_mismatch
     - 162 to 174 mV; 10 samples, 0 outside
     - met
   * - 
     - eye_load_margin_mismatch
     - 34.3 to 38.7 %; 10 samples, 0 outside
     - met
   * - 
     - test_mode_error_mismatch
     - 0.0840 to 0.489 dB; 10 samples, 0 outside
     - met
   * - V1
     - stage_pole_code63
     - 909 MHz; 789 MHz (ss_hot_rlow)
     - met
   * - V2
     - vga_offset_headroom_code63
     - 532 mV; 445 mV (ss_cold)
     - met
   * - V3
     - accepted: the correction clamps at low codes, where the VGA's gain is ~0.1 (the block's header)
     -
     -
   * - V4
     - supply_rejection_100k
     - 8.57 nA/mV; 19.8 nA/mV (ff_hot_rclow)
     - met
   * - 
     - supply_rejection_100m
     - 14.8 nA/mV; 46.2 nA/mV (ff_hot_rclow)
     - met
   * - V5
     - pmos_source_code0
     - 25.9 %; 25.4 % (ff_cold)
     - met
   * - V6
     - noise_max_gain
     - 141 nA; 192 nA (ss_hot_rlow)
     - met
   * - V7
     - stage_pole_code63
     - 909 MHz; 789 MHz (ss_hot_rlow)
     - met
   * - 
     - vga_offset_residual_code63
     - 0.960 %; 1.08 % (ff_hot_rclow)
     - met
   * - 
     - vga_offset_unity_gain_code63
     - 10.5 kHz; 15.4 kHz (ff_cold)
     - met
   * - S1
     - supply_rejection_100k
     - 8.57 nA/mV; 19.8 nA/mV (ff_hot_rclow)
     - met
   * - 
     - supply_rejection_1m
     - 2.31 nA/mV; 17.1 nA/mV (ff_hot_rclow)
     - met
   * - 
     - supply_rejection_10m
     - 2.46 nA/mV; 17.6 nA/mV (ff_hot_rclow)
     - met
   * - 
     - supply_rejection_100m
     - 14.8 nA/mV; 46.2 nA/mV (ff_hot_rclow)
     - met
   * - S2
     - overload_recovery_1000ua
     - 32.6 ns; 38.4 ns (ss_hot)
     - met
   * - 
     - overload_recovery_500ua
     - 31.2 ns; 37.5 ns (ss_hot)
     - met
   * - 
     - overload_recovery_300ua
     - 0.590 ns; 29.0 ns (ss_cold)
     - met
   * - 
     - overload_recovery_300ua_1us
     - 29.6 ns; 29.6 ns (tt)
     - met
   * - 
     - overload_recovery_150ua
     - 2783 ns; 3204 ns (ss_hot)
     - met
   * - 
     - overload_no_hold_data_code0
     - 0; 0 (tt)
     - met
   * - 
     - overload_no_hold_data_agc
     - 0; 0 (tt)
     - met
   * - 
     - dcoc_acquire_200ua_code0
     - 1.69 us; 2.70 us (ss_hot)
     - met
   * - 
     - dcoc_acquire_200ua_code63
     - 1.70 us; 2.70 us (ss_hot)
     - met
   * - S3
     - offset_after_code_0to63
     - -2.79 mV; -8.49 mV (ff_hot_rclow)
     - met
   * - 
     - offset_after_code_63to0
     - 0.0100 mV; 0.0113 mV (ss_hot)
     - met
   * - 
     - offset_after_code_20to50
     - -1.31 mV; -4.05 mV (ff_hot_rclow)
     - met
   * - 
     - offset_after_light
     - -6.04 mV; -6.19 mV (ss_hot)
     - met
   * - 
     - offset_after_light_off
     - 2.06 mV; -5.46 mV (ss_hot_rlow)
     - met
   * - 
     - offset_after_light_10ua
     - 14.4 mV; 30.3 mV (ss_hot)
     - missed, pending
   * - 
     - offset_after_light_250ua
     - 0.155 mV; 0.789 mV (ss_cold)
     - met
   * - 
     - eye_about_zero
     - 171 mV; 158 mV (ff_cold)
     - met
   * -
     - 10 uA of light at code 63 is unmet and listed in the pending list
     -
     -
   * - S4
     - open: the next revision (matching as drawn)
     -
     -
   * - S5
     - open: the next revision (the model a prediction from block benches)
     -
     -
   * - S6
     - open: the next revision (the sequencer bench runs the RTL as built)
     -
     -
   * - S7
     - open: the next revision (a fault that fails a model figure)
     -
     -
   * - S8
     - open: the next revision (both slacks at both corners)
     -
     -
   * - S9
     - stage_pole_code63
     - 909 MHz; 789 MHz (ss_hot_rlow)
     - met
   * -
     - open: the next revision (the IC1 mirror folded); the well junction is a 'tool:' row of the pending list
     -
     -
   * - S10
     - tia_trip_mismatch
     - -7.62 to 8.39 mV; 3sigma of 30 samples
     - reported
   * -
     - open: the next revision (tia and tia_ref drawn as one cell)
     -
     -
   * - S11
     - eye_32bit_runs
     - 170 mV; 158 mV (ff_cold)
     - met
   * - S12
     - power_up
     - 221 us; 268 us (ss_cold)
     - met
   * - 
     - power_up_overshoot
     - 22.7 mV; 11.1 (ff_hot_rclow) to 272 (ss_cold)
     - reported
   * - S13
     - comments, said again from the devices at bias; no row
     -
     -
   * - S14
     - stage1_tail_headroom_code63
     - 230 mV; 133 mV (ss_cold)
     - met
   * - 
     - follower_tail_headroom
     - 386 mV; 194 mV (ss_cold)
     - met
   * - 
     - cmfb_tail_headroom_code0
     - 263 mV; 120 mV (ss_cold)
     - met
   * - 
     - dcoc_residual_260ua
     - 0.569 mV; 1.58 mV (ss_hot)
     - met
   * - S15
     - iref_pin_voltage
     - 0.751 V; 0.488 (ss_cold) to 0.829 (ff_hot_rclow)
     - reported
   * -
     - the output common-mode range and TEST after DONE are in the datasheet; the model's part is S5's
     -
     -
   * - S16
     - window_pullup_leak
     - 0.0912 nA; 9.34 nA (ff_hot_rclow)
     - met
   * - 
     - window_trip_least
     - 9.65 mV; 8.38 mV (ff_cold)
     - met
   * - 
     - window_quiet_dark
     - 0.0001; 0.0111 (ff_hot_rclow)
     - met
   * - 
     - window_quiet_dark_vhigh
     - 0.0102 (ff_hot_rclow vdd=1.89)
     - met
   * - 
     - window_quiet_dark_mismatch
     - 0.0072 to 0.0131; 20 samples, 0 outside
     - met
   * - 
     - window_quiet_power_up
     - 0.0001; 0.0111 (ff_hot_rclow)
     - met
   * - 
     - noise_max_gain_5ua
     - 143 nA; 193 nA (ss_hot_rlow)
     - met
   * - S17
     - window_trip_least_mismatch
     - 4.74 to 11.2 mV; 30 samples, 6 outside
     - missed, pending
   * - 
     - gear_window_ripple_agc
     - 4.09 mV; 4.92 mV (ss_hot)
     - met
   * - 
     - dcoc_gear_quiet_data_agc
     - 0; 0 (tt)
     - met
   * -
     - open: not attempted
     -
     -
   * - P1
     - open: the AGC mode is not built
     -
     -
   * - P2
     - open: the AGC mode is not built
     -
     -
   * - P3
     - overload_no_hold_data_code0
     - 0; 0 (tt)
     - met
   * - 
     - overload_no_hold_data_agc
     - 0; 0 (tt)
     - met
   * - 
     - overload_recovery_150ua
     - 2783 ns; 3204 ns (ss_hot)
     - met
   * - P4
     - supply_rejection_100m
     - 14.8 nA/mV; 46.2 nA/mV (ff_hot_rclow)
     - met
   * - O1
     - offset_after_light_20us
     - -1.97 mV; -2.16 (ss_hot_rlow) to -0.809 (ff_hot_rclow)
     - reported
   * - 
     - power_up
     - 221 us; 268 us (ss_cold)
     - met
   * - O2
     - offset_after_code_0to63
     - -2.79 mV; -8.49 mV (ff_hot_rclow)
     - met
   * - O3
     - offset_after_code_0to63
     - -2.79 mV; -8.49 mV (ff_hot_rclow)
     - met
   * -
     - no mismatch run of the step with the gear
     -
     -
   * - O4
     - offset_after_code_20to50
     - -1.31 mV; -4.05 mV (ff_hot_rclow)
     - met
   * - 
     - offset_after_code_63to0
     - 0.0100 mV; 0.0113 mV (ss_hot)
     - met
   * - O5
     - offset_after_code_0to63
     - -2.79 mV; -8.49 mV (ff_hot_rclow)
     - met
   * - O6
     - accepted: no mismatch row on the steps
     -
     -
   * - O7
     - test_mode_error
     - 0.293 dB; 0.509 dB (ss_cold)
     - met
   * - 
     - test_mode_error_mismatch
     - 0.0840 to 0.489 dB; 10 samples, 0 outside
     - met
   * - O8
     - offset_after_light
     - -6.04 mV; -6.19 mV (ss_hot)
     - met
   * - 
     - dcoc_gear_quiet_data_code0
     - 0; 0 (tt)
     - met
   * - 
     - dcoc_gear_quiet_data_agc
     - 0; 0 (tt)
     - met
   * - 
     - dcoc_phase_margin_gear_250ua
     - 70.1 deg; 66.7 deg (ff_cold)
     - met
   * - 
     - gear_window_ripple_agc
     - 4.09 mV; 4.92 mV (ss_hot)
     - met

.. tables: end
