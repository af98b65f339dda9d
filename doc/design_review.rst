Design review
=============

The plan was reviewed on paper twice, before any circuit was drawn (D1 to D12) and while the
first cut was being built (R1 to R4). The first cut was then reviewed as built (E1 to E12).
The plan of the offset loop added after that review was reviewed on paper before the loop
was built (V1 to V7). The figures of the D, R and V cases are hand calculations on the plan,
not simulations. Each table gives the failing case, its severity, the fix or the reason for
none, and the run that covers it. The results section gives each case's rows with their
figures from one sign-off run.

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
     - The integrating capacitor goes to VDD, so VI follows VDD as VR does.
     - none (the benches' supply is ideal)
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

Results
-------

Each case's rows, with the figure at tt and at the worst corner (or the range over the
mismatch samples), from the sign-off run named below. Where no row shows a case, its line
says what does.

.. tables: review

Generated by doc/tables.py from the CI run (bash .ci/run, empty HOME) in a clean clone of commit b970453 on 2026-12-23, signoff 1.6c, ngspice 45.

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
     - 163 mV; 151 mV (ff_cold)
     - met
   * - 
     - eye_load_margin
     - 40.1 %; 32.7 % (ss_cold)
     - met
   * - 
     - thd_min_gain
     - -39.0 dBc; -34.4 dBc (ff_cold)
     - met
   * - D3
     - replica_noise_share
     - 14.4 nA; 21.9 nA (ss_hot_rlow)
     - met
   * - D4
     - dac_code0_negative
     - -31.9 uA; -32.1 uA (ff_cold)
     - met
   * - 
     - dac_code31_negative
     - -0.600 uA; -0.561 uA (ff_cold)
     - met
   * - 
     - dac_code32_positive
     - 0.397 uA; 0.307 uA (ss_cold)
     - met
   * - 
     - dac_code63_positive
     - 31.5 uA; 31.8 uA (ff_cold)
     - met
   * - D5
     - light_raises_output
     - 83.2 mV; 67.5 mV (ss_hot_rlow)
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
     - 196 mV; 143 mV (ss_hot)
     - met
   * - 
     - follower_tail_headroom
     - 284 mV; 223 mV (ss_cold)
     - met
   * - D7
     - load_current_code58
     - 2.45 %; 4.04 % (ff_cold)
     - met
   * - 
     - load_current_code63
     - 2.86 %; 4.47 % (ff_cold)
     - met
   * - 
     - load_current_code0_mismatch
     - -8.00 to 8.09 %; 30 samples, 10 outside
     - missed, pending
   * - 
     - load_current_code63_mismatch
     - -14.2 to 29.5 %; 30 samples, 21 outside
     - missed, pending
   * -
     - over mismatch, out of reach with this stage's common-mode loop: three attempts in the design failures (vga_stage, load current over mismatch)
     -
     -
   * - D8
     - stage_pole_code63
     - 887 MHz; 765 MHz (ss_hot_rlow)
     - met
   * - 
     - bandwidth_max
     - 589 MHz; 455 MHz (ss_hot_rlow)
     - met
   * - D9
     - every row runs at the five corners; make crossings runs the crossings they leave out (datasheet, corner crossings)
     -
     -
   * - D10
     - model_mid_code
     - 0.0382 dB; 0.0540 dB (ss_hot)
     - met
   * - D11
     - test_mode_floor
     - 0.0000; 0.0001 (ss_hot)
     - met
   * - D12
     - gain_law_range_stretch
     - 45.6 dB; 45.6 dB (tt)
     - met (stretch)
   * - R1
     - transimpedance_max_mismatch
     - 77.1 to 80.3 dBohm; 30 samples, 0 outside
     - met
   * - 
     - bandwidth_max_mismatch
     - 542 to 635 MHz; 30 samples, 0 outside
     - met
   * - 
     - output_offset
     - -9.75 to 8.56 mV; 3sigma of 30 samples
     - reported
   * - R2
     - cmfb_overshoot_code63
     - 15.0 %; 15.5 % (ss_cold)
     - met
   * - 
     - dcoc_loop_peaking
     - 0.113 dB; 0.149 dB (ss_cold)
     - met
   * - 
     - dcoc_phase_margin_dark
     - 88.9 deg; 88.2 deg (ff_cold)
     - met
   * - 
     - tia_peaking
     - 0.0742 dB; 0.379 dB (ss_cold)
     - met
   * - R3
     - main_function
     - 163 mV; 151 mV (ff_cold)
     - met
   * - 
     - eye_width
     - 2496 ps; 2494 ps (ss_hot_rlow)
     - met
   * - R4
     - stage_pole_code63
     - 887 MHz; 765 MHz (ss_hot_rlow)
     - met
   * -
     - the extracted stage carries Magic's p-well junction as an area term only (pending: well_junction_extraction)
     -
     -
   * - E1
     - load_current_code0
     - -2.23 %; -3.76 % (ss_cold)
     - met
   * - 
     - load_current_code6
     - -2.19 %; -3.84 % (ss_cold)
     - met
   * - 
     - load_current_code12
     - -2.07 %; -3.87 % (ss_cold)
     - met
   * - 
     - pmos_source_code0
     - 19.2 %; 18.8 % (ff_cold)
     - met
   * - E2
     - cmfb_residual_code0
     - 3.11 %; 3.70 % (ss_hot)
     - met
   * - 
     - cmfb_residual_code32
     - 1.47 %; 1.59 % (ss_hot)
     - met
   * - 
     - cmfb_residual_code63
     - 0.468 %; 0.474 % (ss_hot)
     - met
   * - E3
     - cmfb_overshoot_code0
     - 4.24 %; 5.61 % (ff_cold)
     - met
   * - 
     - thd_min_gain
     - -39.0 dBc; -34.4 dBc (ff_cold)
     - met
   * -
     - MIM capacitors; each capacitor's comment gives its value at every corner
     -
     -
   * - E4
     - dcoc_residual_250ua
     - 0.565 mV; 1.56 mV (ss_hot)
     - met
   * - 
     - dcoc_unity_gain_250ua
     - 73.5 kHz; 81.1 kHz (ff_cold)
     - met
   * - 
     - dcoc_start_up_250ua
     - 13.9 us; 21.2 us (ss_cold)
     - met
   * - E5
     - dcoc_phase_margin_dark
     - 88.9 deg; 88.2 deg (ff_cold)
     - met
   * - 
     - dcoc_phase_margin_250ua
     - 86.4 deg; 85.7 deg (ff_cold)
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
     - 147 us; 197 us (ss_cold)
     - met
   * - 
     - power_up_residual
     - -0.501 mV; -0.856 mV (ss_hot_rlow)
     - met
   * - 
     - power_up_code32
     - 152 us; 121 (ss_hot) to 279 (ss_hot_rlow)
     - reported
   * - E9
     - README: decks run outside signoff need the .spiceinit that signoff writes
     -
     -
   * - E10
     - dcoc_noise_share
     - 38.5 nA; 41.8 nA (ss_hot_rlow)
     - met
   * - 
     - overload_recovery
     - 0.564 ns; 1.02 ns (ss_hot)
     - met
   * - 
     - overload_loop_residual
     - -0.502 mV; -0.855 mV (ss_hot_rlow)
     - met
   * - E11
     - code_step_up_eye
     - 177 mV; 152 mV (ss_hot_rlow)
     - met
   * - 
     - code_step_down_eye
     - 174 mV; 151 mV (ss_hot_rlow)
     - met
   * - E12
     - power_up
     - 147 us; 197 us (ss_cold)
     - met
   * - 
     - dcoc_start_up
     - 16.4 us; 21.7 us (ss_cold)
     - met
   * - mismatch
     - eye_height_mismatch
     - 158 to 167 mV; 10 samples, 0 outside
     - met
   * - 
     - eye_load_margin_mismatch
     - 38.5 to 42.5 %; 10 samples, 0 outside
     - met
   * - 
     - test_mode_error_mismatch
     - 0.102 to 0.565 dB; 10 samples, 0 outside
     - met
   * - V1
     - stage_pole_code63
     - 887 MHz; 765 MHz (ss_hot_rlow)
     - met
   * - V2
     - vga_offset_headroom_code63
     - 431 mV; 361 mV (ss_cold)
     - met
   * - V3
     - accepted: the correction clamps at low codes, where the VGA's gain is ~0.1 (the block's header)
     -
     -
   * - V4
     - the integrating capacitor goes to VDD; no bench has supply ripple
     -
     -
   * - V5
     - pmos_source_code0
     - 19.2 %; 18.8 % (ff_cold)
     - met
   * - V6
     - noise_max_gain
     - 139 nA; 196 nA (ss_hot_rlow)
     - met
   * - V7
     - stage_pole_code63
     - 887 MHz; 765 MHz (ss_hot_rlow)
     - met
   * - 
     - vga_offset_residual_code63
     - 1.18 %; 1.32 % (ff_cold)
     - met
   * - 
     - vga_offset_unity_gain_code63
     - 8.71 kHz; 7.30 kHz (ss_hot_rlow)
     - met

.. tables: end
