# Review table

One line for each finding of the design review (the failing cases are in the design
review record) and for each case of the second review. Each result names the run that made
it. Every figure is from the `signoff run signoff/ormtia.toml` of 2026-12-22 (signoff 1.6c, ngspice 45, sky130A), on the schematic at the five corners; "worst" is over the five corners.

| finding | run | result |
|---|---|---|
| D1, squarer's k | gain_ctrl_k | fitted k 0.551-0.575 over the five corners (0.564 at tt) |
| D2, mean photocurrent | typ; thd with the 50 uA mean | eye open at every corner (155 mV at worst); least load current after 400 ns 28.9 % at worst (whole record 4.8 %, from the first bit after rest); THD -35.0 dBc at worst |
| D3, replica noise | noise, per-block shares | tia_ref 22.2 nA at worst (ss_hot_rlow), 14.6 nA at tt |
| D4, DAC sign | dac_sign | code 0, 31, 32, 63: -29.1, -0.57, +0.34, +28.7 uA at tt; signs hold at every corner; gainlaw slope positive |
| D5, output sign | ac_max (light_step_mv), testmode | +56 mV at worst for +10 uA; every test-mode reading positive |
| D6, headroom | vga_stage_op, outbuf_ac | least tail margin 112.9 mV (stage 2, code 63, ss_cold); follower tail 223 mV at ss_cold |
| D7, load current | vga_stage_op, codes 58 and 63; the mean of a stage's loads at codes 0 and 63 over 30 mismatch samples | corners: -2.8 to +0.5 % at every corner; mismatch (CI run of 902756a): -8.3 to +8.6 % at code 0 and -14.1 to +28.5 % at code 63, unmet; out of reach with this stage (three attempts in the failure notes), listed as pending |
| D8, output capacitance | vga_stage_ac; ac_max at ss_hot | stage pole 1292 MHz at worst with ~182 fF on the output (over the 130 fF budget, pole met); chain 708 MHz at ss_hot |
| D9, corners | every row | five corners in every run |
| D10, model | model_mid_code | waits for the model (next work), pending |
| D11, test-mode floor | testmode_floor | floor 1.7e-4 of the code-8 step at worst |
| D12, 45 dB stretch | gainlaw | 42.3 dB at worst: the fixed stage current that brought THD and the test mode in narrows the law |
| R1, offset at code 63 | ac_max over 30 mismatch samples; offset | 74.3-78.5 dBohm and 846-1089 MHz (offset loop on, now both ways); untrimmed offset -115.6 to +108.9 mV; correction after the VGA not built (pending) |
| R2, loop stability | vga_stage_cm, ac_max (lf_peaking_db), dcoc_loop, tia_ac | CMFB overshoot 14.3 % at worst; mean-current loop peaking 0.55 dB, phase margin 84 deg; TIA peaking 0.38 dB, all at every corner |
| R3, data at every corner | typ | eye 155-169 mV high, 2.5 ns wide, at every corner |
| R4, well junction | vga_stage_ac, ac_max | in the schematic as the kit's p-well to deep n-well capacitance (the kit's diode model stalls .op); the extracted netlist waits for the layout |


## Review of the first cut, and of the offset loop's plan

The failing cases are in the design review record. Unless a line names another run, every
figure here is from the CI run in a clean clone of commit 7b1a647 on 2026-12-23 (signoff
1.6c, ngspice 45, sky130A), with vga_stage and gain_ctrl extracted, at the five corners.

| finding | run | result |
|---|---|---|
| E1, IC1 sinks short, CMFB open at codes 0-12 | vga_stage_op | loads -4.3 to +4.8 % of 10 (IC1 + 4 uA) at codes 0, 6, 12, 58-63 at every corner; PMOS source 20.1-21.3 % of the load at code 0 |
| E2, dead code-0 loop passed | vga_stage_cm | residual 1 us after the step at code 0: 2.7-3.7 %; overshoot against the settled level, no clamp: code 63 14.7-15.0 % |
| E3, capacitors at a fraction of their value | vga_stage_cm, thd | MIM capacitors in vga_stage (0.30, 2.47 pF at tt) and dcoc (12.6 pF); THD -34.5 dBc at worst |
| E4, mean-current sink saturates at 220 uA | dcoc_loop | REF - OUT at 250 uA 0.50-1.56 mV; unity gain at 250 uA 53-81 kHz; start-up at 250 uA met |
| E5, V-I loop ungated | dcoc_loop | the V-I converter is gone (its amplifier was 23 nA of noise); the remaining loop's phase margin 88-91 deg dark, a row at 250 uA too |
| E6, standing source 8.7-9.3 uA | dcoc_loop | 9.84-10.06 uA |
| E7, comments and documents off | reading | dcoc comments rewritten from operating points at the five corners; vga_stage tail copy ratio (0.91-0.95 of 20 IC2 at code 63, from an operating point at ss_cold, ss_hot and ff_cold); the datasheet's load-margin line and the review record's bench name corrected |
| E8, power-up rails the integrator | power_up | code 63, 1 us ramp, to 10 mV: 118-151 us; code 32, 2 us ramp, to 2 mV: 168-440 us (reported; set by the VGA offset loop) |
| E9, plain ngspice stops at ss, 85 C | reading | README: decks run outside signoff need the .spiceinit that signoff writes |
| E10, mean-current loop noise and overload | noise, overload | its share 33.7-41.8 nA; recovery from 1 mA for 100 ns at code 63 within 10 mV in at most 1 ns after the pulse (the overload bench's rows in the same run) |
| E11, gain spike on code steps | codestep | one-code steps keep the eye open (rows code_step_up_eye, code_step_down_eye); a `signoff sim` run at tt before the dcoc repairs gave 160-162 mV of eye and a 30-code step-down glitch of 1.7 dB |
| E12, integrator starts fully on | power_up | the integrating cap now goes to VSS and VC starts from 0 V; the ~40 us of railed output at power-up that is left comes from REF lagging the tia output (tia_ref's 1 Mohm and 18 pF) |
| mismatch, VGA offset starves a load | typ over 30 samples | first cut: least load current under data 6.6 % of its mean, 7 of 30 samples under 20 %, output offset -41 to +34 mV; with the VGA offset loop (a `signoff sim` run at tt on 2026-12-23, before the dcoc repairs): 31.5 % or more, offset within +/-13 mV |
| V1, sense gates load stage 2 | vga_stage_ac | 1 Mohm in series with each sense gate; stage pole at code 63 814-1134 MHz extracted |
| V2, integrator window | vga_offset_loop | VI >= 364 mV above the sense tail at code 63 (row vi_room_mv_code63 >= 200 mV) |
| V3, correction range at code 0 | typ over mismatch | accepted: clamps at low codes, stated in the block's header |
| V4, supply ripple | none | the integrating capacitor goes to VDD; no bench has supply ripple |
| V5, stage 1's common-mode budget | vga_stage_op | PMOS source at code 0 with the loop in place 20.1-21.3 % |
| V6, correction noise | noise | the loop's share 14.6-29.9 nA |
| V7, load on stage 1's outputs | vga_stage_ac | in the stage-pole row above |
| crossings | make crossings (2026-12-23, commit edfadcb) | every row met at the five crossings but load current at code 63: +5.11 % (ff, 85 C, 1.71 V), +5.02 % (ff, R and C high); listed |
