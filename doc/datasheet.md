# ormtia datasheet

ormtia is the receive front end of a plastic-optical-fibre transceiver on SKY130 (sky130A).
The photocurrent enters a shunt-feedback inverter TIA; its output and a filtered replica
of its trip point drive a two-stage dB-linear VGA, whose gain follows a 6-bit word through
a signed current DAC and a squarer-based gain core; two source followers drive the next
stage. A slow loop cancels the mean photocurrent, a second slow loop nulls the VGA's own
offset, and a switched 20 uA current with a test sequencer lets the chip read its own gain.

The core (vga_stage, used by both stages, and gain_ctrl) is drawn in Magic and simulated
from its extracted netlist; every other block is simulated from its schematic, with
junction areas and estimated wire loads. The tables are generated from one sign-off run,
which they name; a figure in the text names its own run.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 1.71-1.89 V | supply and ground |
| IREF | input | analog | the chip's reference sinks 10 uA from this pin |
| IPD | input | analog | photodiode anode; photocurrent flows in |
| OUTP, OUTN | output | analog | differential output, rises with light; drives 200 fF each |
| CODE[5:0] | input | 1.8 V logic | gain word; 0 is least gain, 63 most (from the sequencer) |
| TEST_EN | input | 1.8 V logic | switches 20 uA into IPD (from the sequencer) |
| DC_EN | input | 1.8 V logic | enables the mean-current loop (from the sequencer) |
| CLK | input | 1.8 V logic | sequencer clock, 50 MHz |
| RST_N | input | 1.8 V logic | reset, active low; asserts at once, released on the clock through two flops |
| TEST | input | 1.8 V logic | a rising edge starts the test sequence; low returns to AGC_CODE |
| AGC_CODE[5:0] | input | 1.8 V logic | the AGC's gain word, passed to CODE outside the test |
| STEP, STEP_ID[3:0] | output | 1.8 V logic | one-cycle pulse at the end of each half-step, and its number (0-11) |
| BUSY, DONE | output | 1.8 V logic | sequence running; sequence complete |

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

Every row of the three sign-off configurations (the chain, vga_stage and gain_ctrl), with
its conditions, its figure at tt and at the worst corner, its limit and its source:
"extracted core" where the bench simulates vga_stage or gain_ctrl from its extracted
layout, "schematic" where it has only schematic blocks. The mismatch rows run at tt (10
samples for the eye and the test mode, 30 for the rest; `make mismatch` runs all of them
at 30).

<!-- tables: characteristics -->
<!-- tables: end -->

## Gain law

Each VGA stage has a source-coupled nfet_01v8_lvt pair with diode-connected loads; the
gain core steers its currents so that the two stages together follow
f(u) = (1 + u + k u^2/2)/(1 - u + k u^2/2), with k = Ibias/(4 I0) = 0.55 and u = Ictrl/Ibias.
We take k as Ibias/(4 I0), not 4 I0/Ibias as printed in the source letter (Wide dynamic range
variable-gain amplifier based on new approximated exponential equation, "Circuit
implementation"): its own u^2 coefficient, Ibias/(8 I0), only fits the former.

A fixed 40 uA a side from IB joins each stage's pair and loads, which narrows each stage's
range. The DAC's step is IREF/10 (u reaches +/-1.43), which keeps the law within +/-1.5 dB of
one line over more than 45 dB at every corner (gain_law_range_stretch in the table).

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
half-steps, over 20 uA. The table's test_mode_error row compares it with the 1 MHz
transimpedance at each of the four codes.

## Verilog-A model

model/ormtia.va carries the chain as its equations, with the ports of the transistor chain:
the TIA as a second-order transimpedance, the DAC and the gain core's law f(u) with its
fitted k, each stage's gain as gm(Ip)/(gm(Il) + lambda (Ip + Il)) with an EKV gm and the
fixed 40 uA a side, the stage poles with stage 2's Miller capacitance, the buffer, the
mean-current loop as an integrator that DC_EN enables and resets, and the test current. It
carries no offset and no noise. The model bench fits its parameters at each corner from the
block circuits (TIA with the mean-current loop and test current on IPD; DAC, gain core,
stages and buffer over the 64 codes), then runs both chains at every code under the
gain-law bench's conditions. The rows model_mid_code (code 32) and model_all_codes (the
worst code) compare the two. The model's bandwidth sits a few per cent under the
transistors', since two poles fit the TIA's response only near its corner.

## AGC settling

The gain in dB is a straight line in the code, so an AGC loop around the chain settles at
one rate whatever the received power. `make agc` closes a simple loop around the Verilog-A
model fitted at each corner: a rectifier-average detector of OUTP - OUTN (100 ns), a
+/-0.5 dB dead band around 200 mV, and an integrator rounded to the 6-bit code (time constant
0.5 us at 0.75 dB/code, about 79 deg of phase margin). The loop is the bench's, not the IP's.
The 400 Mb/s PRBS7 photocurrent steps through five levels, 32 to 400 uA peak-to-peak (20 to
250 uA mean, the mean-current loop's range), up and back down, 6 us a level.

![AGC code against time at tt](agc.png)

In the run of `make agc` on 2026-12-23 (commit db267ea, before tia_ref took the tia's bias),
each level settled within one code of the code the 1 MHz law predicts, at every corner, in
570-680 ns on average after a step up and 1000-1250 ns after a step down. The spread over
the levels, 92-203 ns after a step up, is no more than the quantised loop shows around an
ideal exponential law (148 ns at tt). The exception is the step down into the weakest level
at ss_hot_rlow and ss_cold (1607 and 1310 ns): at codes 56-62 the law's slope falls to
0.51-0.65 dB/code from 0.78-0.82 in the middle. A step down settles about twice as slowly as
a step up, since a 5.5 dB drop in power gives half the error of a 5.5 dB rise.

## Test sequencer

The sequencer is synthesised from rtl/ormtia_seq.sv and routed on sky130_fd_sc_hd by the
stock OpenROAD flow at 50 MHz, timed at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5 % derate. Its die is 67 um square. KLayout's DRC deck,
Magic and Netgen's LVS and the flow's antenna check are each read from their reports. Its
self-checking bench runs it with the Verilog-A model through d_cosim: a full sequence, TEST
dropped mid-sequence and raised twice, and a reset during the sequence, each reading
compared with the model's AC gain. The reset test runs it in Icarus from an unknown state.

## Layout of the core

![vga_stage (left) and gain_ctrl (right)](core_layout.png)

From the CI run of 7b1a647 (signoff run of each cell, extracted):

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

`make crossings` runs each block's shortest bench at the crossings the sign-off corners
leave out, outside CI. The vga_stage benches (vga_stage_op, vga_stage_ac, vga_stage_cm,
vga_offset_loop) were run on 2026-12-23 at commit c57eb6f with the core extracted; the other
blocks' benches (bias_copy, dac_sign, gain_ctrl_k, tia_ac, testgen_i, outbuf_ac, dcoc_loop,
ac_max) at commit edfadcb, before the vga_stage bench currents and the VGA offset loop's
mirror were corrected. Every row held.

| crossing | process, supply, temperature, passives | closest row |
|---|---|---|
| ss_cold_vhigh | ss, 1.89 V, -40 C, R and C high | every row met |
| ff_hot_vlow | ff, 1.71 V, 85 C, R high, C low | load current at code 63 +4.91 % (limit 5 %) |
| ss_rclow | ss, 1.8 V, 27 C, R and C low | every row met |
| ff_rchigh | ff, 1.8 V, 27 C, R and C high | load current at code 63 +4.78 % |
| ss_hot_rclow | ss, 1.71 V, 85 C, R and C low | stage pole at code 63 767 MHz (limit 650); chain 76.8 dBohm, 456 MHz |

## Not yet shown

- The rows listed in signoff/pending, each with its reason.
