# ormtia datasheet

ormtia is the receive front end of a plastic-optical-fibre transceiver on SKY130 (sky130A).
The photocurrent enters a shunt-feedback inverter TIA; its output and a filtered replica
of its trip point drive a two-stage dB-linear VGA, whose gain follows a 6-bit word through
a signed current DAC and a squarer-based gain core; two source followers drive the next
stage. A slow loop cancels the mean photocurrent, a second slow loop nulls the VGA's own
offset, and a switched 20 uA current with a test sequencer lets the chip read its own gain.
The pins are listed in the README.

The core (vga_stage, used by both stages, and gain_ctrl) is drawn in Magic and simulated
from its extracted netlist; every other block is simulated from its schematic, with
junction areas and estimated wire loads. Unless a line says otherwise, every figure is
from one run: `bash .ci/run` (which runs `signoff run` on signoff/ormtia.toml,
signoff/vga_stage.toml and signoff/gain_ctrl.toml) in a clean clone of commit 7b1a647 on
2026-12-23, signoff 1.6c, ngspice 45, at the five corners. The Verilog-A model does not
exist yet.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| reference current IREF | 10 uA sunk by the chip's reference |
| photodiode | 0.5 pF with 50 ohm in series, 0.1 pF of pad and ESD |
| mean photocurrent | 5 to 250 uA cancelled by the mean-current loop (DC_EN = 1) |
| load | 200 fF from each output to VSS |
| corners | tt (1.8 V, 27 C); ss_hot (1.71 V, 85 C, R and C high); ss_hot_rlow (1.71 V, 85 C, R low, C high); ss_cold (1.71 V, -40 C, R and C high); ff_cold (1.89 V, -40 C, R high, C low) |

## Characteristics

"worst" is the worst of the five corners, with the corner named. "extracted" means the
core is simulated from its extracted layout, the rest from schematics.

| parameter | conditions | tt | worst | limit | source |
|---|---|---|---|---|---|
| transimpedance, code 63 | 1 MHz, dark, DC_EN = 1 | 78.6 dBohm | 76.7 dBohm (ss_hot_rlow) | >= 66 dBohm | extracted |
| -3 dB bandwidth, code 63 | from the 1 MHz value | 588 MHz | 454 MHz (ss_hot_rlow) | >= 250 MHz | extracted |
| peaking below 1 MHz (mean-current loop) | code 63, dark | 0.08 dB | 0.11 dB (ss_cold) | <= 1 dB | extracted |
| gain law, linear range | +/-1.5 dB of a least-squares line | 45.6 dB (codes 0-61) | 45.6 dB (tt) | >= 30 dB; stretch 45 dB | extracted |
| gain law, slope | | 0.772 dB/code | 0.768-0.791 dB/code | stretch: +/-15 % of tt | extracted |
| input-referred noise | code 63, 10 kHz-250 MHz | 139 nA | 196 nA (ss_hot_rlow) | <= 250 nA | extracted |
| noise shares: mean-current loop, tia_ref, VGA offset loop | code 63 | 38.5, 14.5, 20.2 nA | 41.8, 22.0, 29.9 nA (ss_hot_rlow) | project: dcoc <= 50, tia_ref <= 30 nA | extracted |
| THD | code 0, 50 uA + 50 uA sine at 50 MHz | -39.1 dBc | -34.5 dBc (ff_cold) | <= -30 dBc | extracted |
| test-mode error | codes 8, 20, 32, 44 | 0.29 dB | 0.53 dB (ss_cold) | <= 1 dB | extracted |
| supply current | worst of codes 0 and 63 | 8.27 mA | | <= 11 mA (tt) | extracted |
| PRBS7 eye height | AGC code (44-49), after 400 ns | 163 mV | 151 mV (ff_cold) | >= 140 mV (tt), >= 100 mV | extracted |
| PRBS7 eye width | | 2496 ps | 2494 ps (ss_hot_rlow) | project: >= 1250 ps | extracted |
| least VGA load current under PRBS7 | after 400 ns; whole record | 40 %; 19 % | 33 %; 7.1 % (ss_cold) | project: >= 20 % after 400 ns | extracted |
| power-up to within 10 mV | VDD in 1 us, code 63, dark | 124 us | 151 us (ss_cold) | <= 500 us | extracted |
| power-up at code 32 to within 2 mV | VDD in 2 us | 309 us | 440 us (ss_hot_rlow) | reported | extracted |
| output rises with light | 10 uA x in-phase 1 MHz Zt, code 63, DC_EN = 0 | +83 mV | +68 mV (ss_hot_rlow) | project: > 0 | extracted |
| TIA trip point (stage 1 input common mode) | dark | 1.167 V | 1.065-1.193 V | project: 1.05-1.2 V | schematic |
| TIA peaking | | 0.07 dB | 0.38 dB (ss_cold) | <= 1 dB | schematic |
| fitted squarer k | Ictrl over the DAC's range | 0.562 | 0.551-0.573 | 0.52-0.58 | extracted |
| DAC current at code 0 / 63 | into ICTRL | -31.9 / +31.5 uA | -30.5 / +30.0 uA (ss_cold) | project | schematic |
| one stage's pole, code 63 | driving stage 2 and the loop | 945 MHz | 814 MHz (ss_hot_rlow) | >= 650 MHz | extracted |
| stage output capacitance, code 63 | | 282 fF | 289 fF (ss_cold) | | extracted |
| load current against 10 (IC1 + 4 uA) | codes 0, 6, 12, 58-63 | -2.7 to +3.1 % | +4.81 % (ff_cold, code 63) | project: +/-5 % | extracted |
| PMOS source current at code 0 | in % of the load's | 20.5 % | 20.1 % (ff_cold) | project: >= 10 % | extracted |
| stage 2 tail headroom, code 63 | Vds - Vdsat | 284 mV | 112 mV (ss_cold) | project: >= 100 mV | extracted |
| CMFB overshoot, code 63 / 0 | common-mode step | 14.7 / 4.4 % | 15.0 % (ss_cold) | <= 20 % | extracted |
| CMFB residual 1 us after the step, code 0 | in % of the peak | 3.2 % | 3.7 % (ss_hot) | <= 10 % | extracted |
| mean-current loop unity gain | 5 / 200 / 250 uA of light | 37 / 72 / 74 kHz | 28-81 kHz | project: 20-100 kHz | schematic |
| mean-current loop REF - OUT at 250 uA | | 0.57 mV | 1.56 mV (ss_hot) | project: +/-2 mV | schematic |
| mean-current loop phase margin | dark | 89 deg | 88 deg (ff_cold) | project: >= 60 deg | schematic |
| mean-current loop start-up | DC_EN rising, 50 uA of light | 16 us | 22 us (ss_cold) | <= 100 us | schematic |
| standing source current | IPD at 1.2 V | 9.98 uA | 9.84 uA (ss_cold) | project: 9.5-10.5 uA | schematic |

The mismatch rows run at tt (10 samples for the eye and the test mode, 30 for the rest;
`make mismatch` runs all of them at 30). The VGA offset loop's, code-step, overload and
test-current figures of the same run are in the review table.

## Gain law

Each VGA stage has a source-coupled nfet_01v8_lvt pair with diode-connected loads; the
gain core steers its currents so that the two stages together follow
f(u) = (1 + u + k u^2/2)/(1 - u + k u^2/2), with k = Ibias/(4 I0) = 0.55 and u = Ictrl/Ibias.
We take k as Ibias/(4 I0), not 4 I0/Ibias as printed in the source letter (Wide dynamic range
variable-gain amplifier based on new approximated exponential equation, "Circuit
implementation"): its own u^2 coefficient, Ibias/(8 I0), only fits the former.

A fixed 40 uA a side from IB joins each stage's pair and loads, which narrows each stage's
range. The DAC's step is IREF/10 (u reaches +/-1.43), which brings the law to 45.6-47.0 dB
within +/-1.5 dB of one line at every corner, over codes 0-61 or 0-62.

![Gain law at the five corners](gainlaw.png)

## Frequency response at maximum gain

![Transimpedance at code 63](response.png)

The mean-current loop runs in the dark on a 10 uA standing current, so the response falls
below ~40 kHz. Drawing the core costs 22-27 % of the chain's bandwidth against the
schematic (754 to 553 MHz at tt, in `signoff sim` runs of ac_max with and without
`--schematic` on 2026-12-23, before the last dcoc change), mostly the output and TAIL wiring
of vga_stage (72 and 116 fF).

## Receiving data

`make typ` applies a 400 Mb/s PRBS7 photocurrent (50 uA mean, 80 uA peak-to-peak,
100 ps edges) at the code an AGC would settle to (the 1 MHz transimpedance nearest to
200 mV peak-to-peak). Both slow loops start settled.

![PRBS7 eye at tt](eye.png)

## Offset

The VGA offset loop senses stage 2's outputs through 1 Mohm and sources a correction
current into stage 1's outputs; its unity gain is ~1 kHz at code 32 and 6-10 kHz at code 63.
It runs at all times, also with DC_EN = 0, so the reported output offset (code 63, dark,
DC_EN = 0) is what is left after it: the buffer's offset and the loop's own. At low codes
the correction clamps for large offsets; the VGA's gain there is ~0.1.

## Test mode

While TEST is high the sequencer turns the mean-current loop off and, at codes 8, 20, 32
and 44, holds the test current off, on and off for 32 clock cycles each. The reading at
each code is the output at the end of the on half-step less the mean of the two off
half-steps, over 20 uA. It agrees with the 1 MHz transimpedance within 0.53 dB at worst
(ss_cold). The VGA offset loop takes under 1 % of a 640 ns half-step.

## Layout of the core

![vga_stage (left) and gain_ctrl (right)](core_layout.png)

| cell | size | area | wiring (pex) |
|---|---|---|---|
| vga_stage | 139.2 x 35.4 um | 4927 um2 | 734 fF in all; OUTP 72, OUTN 70, TAIL 116 fF |
| gain_ctrl | 136.1 x 46.2 um | 6284 um2 | ICTRL 70, p1 82, p2 96 fF |

The drawn core, two vga_stage instances and one gain_ctrl, takes 16 138 um2. Both cells pass the kit's KLayout deck and Magic's full rules with no error,
and LVS matches. The extracted netlist carries Magic's wiring and device capacitance but
the isolated p-wells' junction to the deep n-well only as an area term (~5 fF an output,
against 18-30 fF from the kit's pw2dn at its bias): a hand estimate puts the stage pole
4-8 % lower than extracted (746 MHz at ss_hot, still over 650 MHz). The schematics of the
drawn cells no longer carry the well-junction capacitors or wire loads that stood in
before.

## Corner crossings

`make crossings` ran each block's shortest bench once at the crossings the sign-off corners
leave out (2026-12-23, commit edfadcb, core extracted). Every row held but one:

| crossing | process, supply, temperature, passives | result |
|---|---|---|
| ss_cold_vhigh | ss, 1.89 V, -40 C, R and C high | every row met |
| ff_hot_vlow | ff, 1.71 V, 85 C, R high, C low | load current at code 63 +5.11 % (limit 5 %) |
| ss_rclow | ss, 1.8 V, 27 C, R and C low | every row met |
| ff_rchigh | ff, 1.8 V, 27 C, R and C high | load current at code 63 +5.02 % |
| ss_hot_rclow | ss, 1.71 V, 85 C, R and C low | every row met; chain 76.8 dBohm, 456 MHz |

The miss is listed in signoff/pending with the repair found for it.

## Not yet shown

- The Verilog-A model, its comparison with the transistors, the sequencer's own bench, its
  reset test and its routed layout.
- The load-current crossing above.
