# ormtia: receive front end of a plastic-optical-fibre transceiver on sky130A.

CONFIG  := signoff/ormtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := signoff sim $(CONFIG)
RUNS    := build/signoff/ormtia
PYTHON  ?= python3
CODES   ?= 0:63
CORNER  ?= tt

COSIM_LIB := build/cosim/ormtia_seq_cosim.so
MODEL_OSDI := build/model/ormtia.osdi
RTL       := rtl/ormtia_seq.sv

DRAWN     := vga_stage gain_ctrl
EXTRACTED := vga_stage_ac gain_ctrl_k ac_max gainlaw
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typ gainlaw testmode test lint unit cosim layout extract crossings fingers mismatch reset-test seq-bench flow model model-check agc docs plots clean

all: cosim

# SEQUENCER FOR D_COSIM
cosim: $(COSIM_LIB)

$(COSIM_LIB): tb/ormtia_seq_cosim.v $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../tb/ormtia_seq_cosim.v ../../$(RTL) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# DRAWN CORE
# Each script runs in build/layout and writes CELL.gds there.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	test -f $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# DRC and LVS on the core, then its benches on the extracted and the schematic netlists
extract: layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs || exit 1; done
	$(SIM) $(EXTRACTED) --corner $(CORNER) --samples 0 --out build/extract/layout > build/extract_layout.log
	$(SIM) $(EXTRACTED) --corner $(CORNER) --samples 0 --schematic --out build/extract/schematic > build/extract_schematic.log
	@awk -F, 'FNR == 1 {next} NR == FNR {schematic[$$1] = $$3; next} \
	  BEGIN {printf "%-28s %14s %14s\n", "row ($(CORNER))", "schematic", "extracted"} \
	  {printf "%-28s %14s %14s %s\n", $$1, schematic[$$1], $$3, $$4}' \
	  build/extract/schematic/spec/values.csv build/extract/layout/spec/values.csv

# MISMATCH, 30 samples at tt: CI runs the eye and test-mode rows on the first 10
mismatch: layout cosim
	$(SIM) typ testmode gainlaw vga_stage_op ac_max --corner tt --samples 30 -j 8 --out build/mismatch

# CORNER CROSSINGS, run once outside CI before the corners close
CROSSINGS        := ss_cold_vhigh,ff_hot_vlow,ss_rclow,ff_rchigh,ss_hot_rclow
CROSSING_BENCHES := bias_copy dac_sign gain_ctrl_k tia_ac testgen_i vga_stage_op vga_stage_cm \
                    vga_stage_ac outbuf_ac vga_offset_loop vga_offset_window dcoc_loop ac_max noise

crossings: layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossings/all

# PER-FINGER CHECK, run once outside CI: the schematic-only blocks with each multi-finger MOSFET
# split into its fingers, as the drawn core is extracted (the datasheet, devices split into fingers)
FINGER_BENCHES := bias_copy dac_sign tia_ac testgen_i outbuf_ac dcoc_loop vga_offset_loop supply ac_max gainlaw
FINGER_CORNERS := tt,ss_cold,ss_hot,ss_hot_rlow,ff_cold
fingers: layout
	$(PYTHON) benches/fingers.py
	signoff sim benches/fingers.toml $(FINGER_BENCHES) --corner $(FINGER_CORNERS) \
	  --samples 0 -j 4 --out build/fingers/all
	signoff sim signoff/ormtia.toml $(FINGER_BENCHES) --corner $(FINGER_CORNERS) \
	  --samples 0 -j 4 --out build/fingers/whole
	$(PYTHON) benches/fingers.py compare build/fingers/whole build/fingers/all > build/fingers/compare.txt
	@sed -n '/^largest/,/^rows/p' build/fingers/compare.txt

lint:
	verilator --lint-only -Wall $(RTL)

# SEQUENCER RESET TEST (Icarus), as the bench seq_reset runs it
reset-test:
	bash tb/reset_test.sh build/reset-test

# SEQUENCER'S SELF-CHECKING BENCH (d_cosim, Verilator, the Verilog-A model), as seq_bench runs it
seq-bench:
	bash tb/seq_bench.sh build/seq-bench

# ROUTED SEQUENCER (ORFS, sky130hd) with its timing, DRC, LVS and antenna figures, as seq_flow runs it
flow:
	NUM_CORES=2 bash flow/run.sh build/flow

unit:
	$(PYTHON) -m pytest -q tests

# ENGINEERS' TARGETS
# Each runs one simulation at CORNER, the drawn core extracted, no mismatch samples
typ: layout
	@mkdir -p build
	$(SIM) typ --corner $(CORNER) --samples 0 --out build/typ > build/typ_$(CORNER).log
	@$(PYTHON) benches/measure.py summary --folder build/typ/spec/typ/$(CORNER) \
	  --svg build/typ_eye_$(CORNER).svg
	@echo "whole bench output: build/typ_$(CORNER).log; run folder build/typ/spec/typ/$(CORNER)"

gainlaw: layout
	@$(PYTHON) benches/measure.py codes '$(CODES)' > /dev/null
	$(SIM) gainlaw --corner $(CORNER) --samples 0 > /dev/null
	$(PYTHON) benches/measure.py gainlaw --codes '$(CODES)' \
	  --data $(RUNS).sim.gainlaw/spec/gainlaw/$(CORNER)/gainlaw.txt --csv build/gainlaw_$(CORNER).csv
	@echo "gain against code: build/gainlaw_$(CORNER).csv"

testmode: cosim layout
	$(SIM) testmode --corner $(CORNER) --samples 0

# VERILOG-A MODEL, for benches that load it (model/ormtia_afe.spice)
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ormtia.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Model against transistors at one corner: parameters from that corner's block circuits
model-check: layout
	$(SIM) model --corner $(CORNER) --samples 0 --out build/model_check > build/model_check_$(CORNER).log
	cp build/model_check/spec/model/$(CORNER)/model_check.csv build/model_check_$(CORNER).csv
	@awk -F, 'NR > 1 {error = $$5 < 0 ? -$$5 : $$5; if (error > worst) {worst = error; code = $$1}} \
	  END {printf "worst |model - transistors| at $(CORNER): %.3f dB at code %d\n", worst, code}' \
	  build/model_check_$(CORNER).csv
	@echo "gain of both against code: build/model_check_$(CORNER).csv"

# AGC SETTLING RECORD, outside CI: a bench loop around the model fitted at each corner
# Five corners unless CORNER= names some (commas between them), two at a time; a corner's
# fit (the model bench) reruns only when the design or the fit changes.
comma       := ,
AGC_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(subst $(comma), ,$(CORNER)),\
                 tt ss_hot ss_hot_rlow ss_cold ff_cold)
AGC_FIT_INPUTS := $(wildcard spice/*.spice) $(DRAWN:%=build/layout/%.gds) model/ormtia.va \
                  model/ormtia_afe.spice benches/model_check.py benches/model_tia.sp \
                  benches/model_blocks.sp benches/model_chain.sp benches/chain.inc benches/measure.py \
                  signoff/ormtia.toml signoff/ormtia.limits.toml

agc: $(MODEL_OSDI) $(DRAWN:%=build/layout/%.gds)
	@$(MAKE) --no-print-directory -j 2 $(AGC_CORNERS:%=build/agc/%/agc.txt)
	@$(PYTHON) benches/agc.py summary --folder build/agc $(AGC_CORNERS) > build/agc/summary.txt && cat build/agc/summary.txt
	@$(if $(filter tt,$(AGC_CORNERS)),$(PYTHON) doc/agc_plot.py build/agc/tt/agc_code.csv doc/agc.png && echo "code against time at tt: doc/agc.png")
	@echo "each corner's figures: build/agc/CORNER/agc.txt; its fit: build/agc/fit/CORNER.log"

.PRECIOUS: build/agc/fit/%.log build/agc/%/agc.txt

build/agc/fit/%.log: $(AGC_FIT_INPUTS)
	@mkdir -p build/agc/fit
	$(SIM) model --corner $* --samples 0 --out build/agc/fit/$* > $@.part 2>&1 || { tail -5 $@.part; exit 1; }
	@mv $@.part $@

build/agc/%/agc.txt: build/agc/fit/%.log $(MODEL_OSDI) benches/agc.sp benches/agc.py benches/chain.inc
	@mkdir -p build/agc/$*
	$(PYTHON) benches/agc.py run --corner $* --fit build/agc/fit/$*/spec/model/$*/command.log \
	  --osdi $(MODEL_OSDI) --folder build/agc/$* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

# WHAT CI RUNS
# The drawn cells' configurations run on one core each beside the chain's, which takes every
# core; their output follows the chain's.
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: lint unit cosim layout
	@mkdir -p build/ci; status=0; \
	  for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config -j 1 > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; } & \
	  done; \
	  signoff run $(CONFIG) || status=1; wait; \
	  for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/ci/$$name.log; \
	    test "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 || status=1; \
	  done; \
	  echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; exit $$status

# DOCUMENTS: the tables from the last signoff run of every configuration
docs:
	@test -n "$(RUN)" || { echo 'make docs RUN="the CI run of COMMIT on DATE": name the run'; exit 1; }
	$(PYTHON) doc/tables.py --run "$(RUN)"

# PLOTS for the datasheet, from the same run (the schematic response at tt is run here)
plots:
	$(SIM) ac_max --corner tt --schematic --samples 0 --out build/ac_schematic > build/ac_schematic.log
	$(PYTHON) doc/plots.py --schematic build/ac_schematic/spec
	$(PYTHON_EXE) doc/layout_plot.py

clean:
	rm -rf build
