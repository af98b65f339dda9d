# VGA offset loop, repaired: plan for review (review S3, S12)

offset_step, 4712fdb's circuit, tt, 2026-12-24: 2 us after code 0 to 63 -27.5 mV, 63 to 0 +0.07,
20 to 50 -6.3; 5 us after 50 uA of light +66.2 mV (limits +/-10). Diagnostic runs (same day, tt):
the loop nulls stage 2 to its own sense offset (-0.5 mV); stage 2's gain of 0.24 at code 0 makes
that +12.2 uA of correction (-2.2 uA at 63), -29 mV out in code 63's 69 uA loads, of which the
loop (tau 18 us) undoes 9 % in 2 us: 29 mV per mV of sense offset. After light REF - tia OUT is
8.5 mV at 5 us (dcoc alone, loop frozen: +78.7 mV out); the wind-up adds -13 mV. So at fu <=
20 kHz the state carried across a step must already be right; below code 32 (VGA gain < 1) no
sensor after the VGA can learn it; a short fast gear must clean up after each step.

## Circuit (vga_offset gains ports REF, stage 1's IC2, CODE[5:0], DC_EN)
1. Correction at stage 1's input: aux nfet_01v8_lvt pair 2/0.25 a side (stage 1's pair / 12),
   drains on s1p/s1n, gates on VIP/VIN; tail = stage 1's tail / 12: five 5/0.5 fingers on stage
   1's IC2 node (three there, sixty in its tail) + 6.7 uA from IB, for XMCP, XMCN and their
   reference. Correction (VIP - VIN)/12 at the input at any code: the dcoc residual and stage 1's
   offsets need one state. Tail 11.5 uA (code 0) to 109 uA (63); +/-10 mV in is +/-120 mV at VI.
2. Fully differential gm-C integrator: lvt pair 8/4 at 48 nA (gm_eff 0.36 uS), PMOS loads L 16,
   slow CMFB setting VIP/VIN's mean at REF (aux tail Vds = stage 1's). Cap: one floating MIM
   (m3_1 + m3_2 stacked, 50 x 50 um) VIP to VIN, 10 pF (11.2 cap high, 8.9 cap low): no charge
   at power-up, so it starts from rest; ripple stays common mode. fu(63) = 0.36u/(2 pi 10p)
   x 16.8/12 = 8.0 kHz (5.6-10.4 over corners), fu(48) 2.0 kHz, fu(32) 0.5 kHz.
3. Hold below code 32 (CODE5 = 0): sense tail steered to a dummy pair; a ~10 Gohm off PMOS
   across the cap gives the op a state (rest) and droops 1 %/ms.
4. Gear: an edge on any CODE bit (six XORs with ~20 ns RC copies, 3 us one-shot: 0.1 uA into
   0.3 pF), only with DC_EN = 1 and CODE5 = 1, lifts the sense tail to 1.5 uA: fu 250 kHz at 63
   (tau 0.64 us, 4.4 % left at 2 us), 76 kHz at 50 (39 % left); slew at VI 0.15 V/us (19 x
   today's 7.8 mV/us). The sense RC pole (~0.5 MHz) leaves 63 deg of margin at 250 kHz.
5. Overload hold: window comparator on s2p - s2n (2 x 1/0.5 gates, 20 ns filter) at +/-150 mV
   (data at the AGC's target reach +/-118 mV) holds for 15 us (retriggerable, 0.1 uA into
   1.5 pF), dcoc's acquisition (4 x 3 us), so the loop learns neither saturation nor dcoc's tail.

## Cases (hand figures, tt; corners through gm, cap and the gain law)
- 0 to 63 from rest: e0 -6.8 mV (zero correction, scratch run, tt), < 0.3 mV at 2 us. Mismatch
  from rest: untrimmed -41 to +34 mV at the AGC's code (failure notes), ~4 x at 63: ~1 us of
  slew, then 4 %: ~7 mV at 3 sigma, marginal. Learnt at a >= 32: stage 2 and sense terms only,
  1.6 mV x (1/A1(a) - 1/A1(63)) x 14.3 = 17 mV sigma before the gear, 0.8 mV after.
- 63 to 0: learnt state held; output gain 0.05: < 1 mV. 20 to 50 from rest: e0 -2.4 mV, 1 mV at
  2 us; learnt at 32-48: 4 mV sigma, 1.6 mV sigma after the gear (4.7 mV at 3 sigma).
- 50 uA of light at 63: no wind-up, but at 5 us the output is dcoc's residual alone, +78.7 mV.
  NOT MET by vga_offset: it needs REF - tia OUT <= 0.9 mV 5 us on, i.e. dcoc at tau <= 1.3 us
  (fu >= 120 kHz at 50 uA, over its own row's 100 kHz) with >= 2 uA of slew into its 12.6 pF
  (0.57 uA today). A question for dcoc's owner and the reviewer.
- Locked rows: overshoot(63) ~0 % (one pole, 86 deg slow); residual(63): loop gain ~150 x
  16.8/12 ~ 200, 0.5 %. vga_offset_unity_gain_code63 kept (8.0 kHz): the gear lasts 3 us after a
  code step, never with DC_EN = 0, and takes 0.03 dB of the 3.15 MHz line while it lasts.
- Power-up: from rest, ~-7 mV at once, settled with dcoc (~16 us; row 500 us); overshoot printed.
- Test mode (DC_EN = 0, loop running): no gear; codes 8, 20 held; 32, 44 slow: fu(44) 1.5 kHz
  takes 0.6 % of a 640 ns half-step (0.05 dB); on minus mean(offs) removes the rest.

## Cost
Supply: the aux tail (11.5-109 uA) is drawn through stage 1's PMOS sources; today's sources only
displace stage current, its reference costs 40 uA: -25 uA at code 0, +73 uA at 63, + ~4 uA of
sense, CMFB and logic. Area: MIM 2500 um2 for the 2000 um2 MOS cap, +300 um2. Noise at stage 1's
outputs: the aux pair adds 1/12 of stage 1's pair noise power (today's sources ~1/10). Eye: 1.5 fF
of aux drain for ~15 fF of today's sources on each stage-1 output, +2 fF on each stage-2. Open:
the sense offset sets the rest output offset (~1 mV sigma); the gear stays on while an AGC steps
(S11: +2.7 % droop on a 7-bit run). Worked: the four bench records, mismatch steps 32-63, power-up
at 63, test codes 8-44, the block bench (it must drive CODE5, DC_EN); hand figures, not simulated.
