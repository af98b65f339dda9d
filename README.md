# ormtia

ormtia is the receive front end of a plastic-optical-fibre transceiver on SKY130 (sky130A,
1.8 V). A shunt-feedback inverter TIA turns the photodiode current into a voltage, a
two-stage dB-linear VGA scales it by a 6-bit gain word, and a source-follower buffer drives
the next stage. The gain in dB is a straight line in the code, so the chip's AGC loop
settles at one rate for any received optical power. The law comes from a squarer-based
gain core, f(u) = (1 + u + k u^2/2)/(1 - u + k u^2/2) with k = 0.55, steered by a signed
current DAC. A slow loop cancels the mean photocurrent at the input, and another nulls the
VGA's own offset between the stages. A switched 20 uA test current and a SystemVerilog sequencer let the chip
measure its own gain at four codes.

```
                 IREF 10 uA
                     |
                  [bias]---------------- 10 uA to every block
                     |
 CODE[5:0]-->[dac]--Ictrl-->[gain_ctrl]--IC1A,IC2A--+    +--IC1B,IC2B
                            squarer, k = 0.55        |    |
 PD 0.5 pF + 50 ohm                                  v    v
 IPD --+-->[tia]-----------TIA--INN->[vga_stage 1]-->[vga_stage 2]-->[outbuf]--> OUTP/OUTN
       |   [tia_ref]--RC--REF--INP->       ^               |          (SF)      200 fF each
       |                                   +--[vga_offset]--+  nulls the VGA's own offset
       +<-- [dcoc]    sinks the mean photocurrent (DC_EN)
       +<-- [testgen] 20 uA into IPD (TEST_EN)
 CLK, RST_N, TEST, AGC_CODE[5:0] --> [ormtia_seq] --> CODE[5:0], TEST_EN, DC_EN, STEP, STEP_ID, BUSY, DONE
```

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

## Results

The table is written by `make docs` from the values of one `signoff run` of every
configuration in signoff/ (the run is named in the table); the datasheet has every row.

<!-- tables: results -->
<!-- tables: end -->

vga_stage (4927 um2) and gain_ctrl (6284 um2) pass DRC with no error and match LVS. What is
still open is in signoff/pending.

Over mismatch at tt, three of the project's own rows miss (CI run of 902756a): the test-mode
reading (2 of 10 samples over 1 dB, 2.19 dB at worst), and the mean current of a VGA stage's
two loads at codes 0 and 63 (-8.3 to +8.6 % and -14.1 to +28.5 % over 30 samples, against
+/-5 %). The load current is out of reach with this stage's common-mode loop: the loads' own
mismatch is 2.9 % sigma at code 63, and three resizings of the loop are in the failure notes.

## Set-up

A fresh machine of this project's kind has the tools (ngspice 45, Verilator, Icarus
Verilog, OpenVAF, Magic, Netgen, KLayout, OpenROAD-flow-scripts under $FLOW_HOME, the
sky130A kit under $PDK_ROOT, and the sign-off command `signoff`). The main job and the tests:

```
make typ
make test
```

`make typ` runs the whole chain at typical on a 400 Mb/s PRBS7 photocurrent (50 uA mean,
80 uA peak-to-peak) at the code an AGC would settle to, and prints a short summary (that
code, the eye height and width, the output swing and offset); it writes the eye diagram to
build/typ_eye_tt.svg and the bench's whole output to build/typ_tt.log. `make gainlaw
CODES=0:63` writes gain against code to build/gainlaw_tt.csv and prints the worst deviation from the fitted line.
`make testmode` raises TEST and prints each of the twelve half-step readings. Add
`CORNER=ss_hot` (or ss_hot_rlow, ss_cold, ff_cold) to run another corner.

The Verilog-A model (model/ormtia.va) has the chain's ports, so a bench can include
model/ormtia_afe.spice in place of spice/ormtia_afe.spice. `make model` compiles it with
OpenVAF into build/model. `make model-check` fits its parameters at CORNER from the block
circuits, compares it with the transistor chain over the 64 codes, writes
build/model_check_CORNER.csv and prints the worst error.

The sequencer has three checks of its own. `make seq-bench` runs its self-checking bench
with the model (d_cosim and Verilator), `make reset-test` its Icarus reset test, and
`make flow` routes it on sky130_fd_sc_hd with the stock OpenROAD flow (flow/) and prints its
timing, DRC, LVS and antenna figures.

`make layout` draws the core (vga_stage and gain_ctrl, Magic scripts in layout/) into
build/layout. `make extract` runs DRC and LVS on it and prints the core's rows (vga_stage_ac,
gain_ctrl_k, ac_max, gainlaw) from the schematic and from the extracted netlist side by side,
at CORNER. `make crossings` runs each block's shortest bench at the corner crossings that the
sign-off corners leave out (once, outside CI).

A bench deck can also be run by hand. `signoff sim signoff/ormtia.toml BENCH --corner tt`
writes the full deck (corner models, parameters and cells) to
build/signoff/ormtia.sim.BENCH/spec/BENCH/tt/run.sp, with the `.spiceinit` that it needs in
build/signoff/ormtia.sim.BENCH/spice/. Plain ngspice must read that `.spiceinit` too: without
`set ngbehavior=hsa` the slow corners stop at 85 C on a negative Vsat in gain_ctrl.

`make test` is what CI runs: the sequencer's lint, the measurement scripts' unit tests,
the core's layouts (`make layout`), then `signoff run` on every configuration in signoff/,
then the pending list. `make docs RUN="..."` then writes the tables of this README, the
datasheet and the review record from that run's values. `signoff` is the project's
sign-off tool and is needed: only a last line of SIGNOFF PASS is signed off. Until every
row is built, the run ends SIGNOFF OPEN, and signoff/pending says what is still open and
why.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; ormtia_afe.spice wires them |
| benches/ | ngspice decks, one a bench; measure.py (eye, THD, gain-law and noise-share figures) and model_check.py (the model's fit and comparison) |
| model/ | the chain's Verilog-A model and its drop-in subcircuit |
| layout/ | one Magic script a drawn cell (vga_stage, gain_ctrl) |
| rtl/, tb/ | the test sequencer, its d_cosim wrapper, its self-checking bench and its reset test |
| flow/ | the sequencer's OpenROAD set-up and the scripts that read its reports |
| signoff/ | the configurations (the chain, and each drawn cell), the locked limits and the pending list |
| doc/ | the design review record with its results, the datasheet, the design failures, the plots and the script that writes the tables |
| tests/ | unit tests of the measurements, the PRBS7 stimulus in tests/cases, planted faults in tests/faults |
