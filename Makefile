SHELL := /bin/bash
CONFIG ?= signoff/tislew.toml
BLOCKS ?= benches/blocks.toml
CORNER ?= tt
BENCH ?= channel

.PHONY: help sim block test signoff pytest pending bench-times readme-commands
help:
	@echo "make sim BENCH=x CORNER=y    one sign-off bench at one corner (signoff sim)"
	@echo "make block BENCH=x CORNER=y  one design-time block bench (benches/blocks.toml)"
	@echo "make sar | sar-lint | sar-block   the search logic: build for d_cosim, lint, block bench"
	@echo "make logic | flow            the logic's bench and reset test; the stock OpenROAD flow"
	@echo "make sweep-drift | sweep-trim   trim DAC sweeps outside CI, recorded in doc/sweeps.md"
	@echo "make sweep-crossings | sweep-margin   block benches at the crossings; the loop benches on the drawn core"
	@echo "make datasheet-plots | datasheet-table   the datasheet's curves and results table"
	@echo "make model-fit | model-pattern | model-load | model-trim   the real-number model's sweeps (doc/model.md)"
	@echo "make test                    what CI runs: unit tests, then signoff run, then the pending list"

test: pytest readme-commands sar sar-step layout-rules pending signoff bench-times

pytest:
	python3 -m pytest -q tests

# what the sign-off decks load: the search logic for d_cosim and the drawn core
BUILT := sar sar-step layout

signoff: $(BUILT)
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "==== signoff run $$c"; signoff run $$c; done

# one thread a run, so a bench's summed run time is its cpu time
bench-times:
	@echo "==== time of each bench: runs, cpu s (summed runs), longest run s"
	@for d in build/signoff/*/spec/*/*/; do \
	  if [ -f $$d/run.sp ] && [ -f $$d/run.log ]; then \
	    echo "$$(( $$(stat -c %Y $$d/run.log) - $$(stat -c %Y $$d/run.sp) )) $${d#build/signoff/}"; fi; \
	done | awk '{ split($$2, p, "/"); b = p[1] "/" p[3]; n[b]++; s[b] += $$1; if ($$1 > m[b]) m[b] = $$1 } \
	  END { for (b in n) printf "%-22s %3d %7d %6d\n", b, n[b], s[b], m[b] }' | sort -k3 -n -r

# the README's own examples, as a newcomer runs them on a fresh clone
readme-commands:
	$(MAKE) sim BENCH=quiescent CORNER=tt
	$(MAKE) block BENCH=lsup CORNER=ls_sf

pending:
	@echo "==== signoff/pending: every figure not yet met, every part not yet built"
	@cat signoff/pending

sim: $(BUILT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block: sar
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# search logic
# d_cosim loads /usr/local/lib/ngspice/ivlng.so, which runs the .vvp named by benches/sar_io.inc
# (build/sar/tislew_sar.vvp, linked into the run folder by the deck) in libvvp.
SAR_RTL := rtl/tislew_sar.sv
SAR_VVP := build/sar/tislew_sar.vvp

.PHONY: sar sar-lint sar-block
sar: $(SAR_VVP)

$(SAR_VVP): $(SAR_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(SAR_RTL)

sar-lint:
	verilator --lint-only -Wall $(SAR_RTL)

# the logic bench and reset test (Icarus), and the stock OpenROAD flow, as the sign-off runs them
.PHONY: logic flow
logic:
	benches/logic/run.sh build/logic

flow:
	flow/run.sh build/flow

# block bench of the harness (five searches, targets 0 31 16 15 5)
sar-block: sar
	signoff sim $(BLOCKS) sar --corner $(CORNER)

# trim bench's code stepper
# A bench fixture, not product logic: after the search it steps the found code to k, k-1, k+1.
SAR_STEP_SV  := benches/tislew_sar_step.sv
SAR_STEP_VVP := build/sar/tislew_sar_step.vvp

.PHONY: sar-step
sar-step: $(SAR_STEP_VVP)

$(SAR_STEP_VVP): $(SAR_RTL) $(SAR_STEP_SV)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tislew_sar_step -o $@ $(SAR_RTL) $(SAR_STEP_SV)

# datasheet
# the pattern, settling and offset curves and the results table read a sign-off run's folder;
# the boosted step and the loop gain run their own decks at tt on this commit.
SIGNOFF_RUN ?= build/signoff/tislew
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: datasheet-plots datasheet-table
datasheet-plots: layout-png
	python3 scripts/plot_channel.py $(SIGNOFF_RUN)/spec/channel/tt $(RUN_COMMIT) doc/channel_tt.png
	python3 scripts/plot_settling.py $(SIGNOFF_RUN)/spec/channel/tt $(RUN_COMMIT) doc/settling_tt.png
	python3 scripts/plot_offset.py $(SIGNOFF_RUN)/spec/trim $(RUN_COMMIT) doc/offset_trim.png
	python3 scripts/plot_boost.py doc/boost_step_tt.png
	python3 scripts/plot_loop.py doc/loop_tt.png

datasheet-table:
	python3 scripts/datasheet_table.py $(SIGNOFF_RUN) $(RUN_COMMIT) doc/datasheet.md

# sweeps outside CI, recorded in doc/sweeps.md
CROSSINGS := ss_hot,ff_hot_lo,ff_cold_hi,sf_cold,fs_cold,ss_rcbcs,ff_rcwcs
JOBS ?= 4

.PHONY: sweep-crossings
sweep-crossings: sar
	signoff sim $(BLOCKS) bias core trimdac loop loop_band --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/sweeps/crossings
	signoff sim $(BLOCKS) lsup lsdn --corner ls_sf,ls_fs,$(CROSSINGS) -j $(JOBS) \
	  --out build/sweeps/crossings_ls

# the loop benches on the drawn core at the twelve crossings of process, 3.0 / 3.6 V and -20 / 85 C,
# the passives at each process's own corner
.PHONY: sweep-margin
sweep-margin: $(BUILT)
	signoff sim $(CONFIG) loop loop_band --corner tt,ss_cold,ff_hot --at vdd=3.0,3.6 --at temp=-20,85 \
	  -j $(JOBS) --out build/sweeps/margin

# drift_fit.txt: each sample's code and signed drift, then the drift per code of distance from
# the balance code 16, fitted over all samples. VIEW=--schematic runs sweep-trim on the schematic.
SWEEP_DRIFT := build/sweep-drift
SWEEP_TRIM  := build/sweep-trim

.PHONY: sweep-drift sweep-trim
sweep-drift:
	signoff sim $(CONFIG) drift --corner tt --samples 100 -j 2 --out $(SWEEP_DRIFT) \
	  | tee $(SWEEP_DRIFT).log
	@for f in $(SWEEP_DRIFT)/spec/drift/*/run.log; do \
	  echo "$$(basename $$(dirname $$f)) $$(awk '/^code =/{c=$$3} /^drift_mv =/{d=$$3} /^offset_hot_mv =/{h=$$3} END{print c, d, h}' $$f)"; \
	done > $(SWEEP_DRIFT)/drift_fit.txt
	@awk '{x=$$2-16; n++; sx+=x; sy+=$$3; sxx+=x*x; sxy+=x*$$3} \
	  END{b=(n*sxy-sx*sy)/(n*sxx-sx*sx); printf "samples %d, drift per code %.4f mV, at the balance code %.4f mV\n", n, b, (sy-b*sx)/n}' \
	  $(SWEEP_DRIFT)/drift_fit.txt | tee -a $(SWEEP_DRIFT)/drift_fit.txt

sweep-trim: sar-step
	signoff sim $(CONFIG) trim --corner tt,ss_cold --samples 30 --seed 2 -j $(JOBS) $(VIEW) --out $(SWEEP_TRIM) \
	  | tee $(SWEEP_TRIM).log

# drawn core
PYTHON_EXE ?= python3
CORE_GDS := build/gds/tislew_core.gds

.PHONY: layout layout-rules layout-png
layout:
	$(PYTHON_EXE) layout/tislew_core.py $(CORE_GDS)

# LU.b and the space beside wide lines, which the kit's deck does not check
layout-rules: layout
	python3 scripts/layout_rules.py $(CORE_GDS)

layout-png: layout
	python3 scripts/layout_png.py $(CORE_GDS) doc/layout_core.png 800 733

# real-number model
# the sweeps take the model's parameters from one model bench run at tt (model-fit); model-trim
# also takes the spread of the untrimmed offset from the trim bench's 10 samples at tt. Results
# are recorded in doc/model.md.
MODEL_FIT     := build/model-fit
MODEL_PARAMS  := $(MODEL_FIT)/spec/model/tt/model_parameters.json
TRIM_SAMPLES  := build/model-trim-samples

.PHONY: model-fit model-pattern model-load model-trim model-test
model-fit:
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_FIT)

$(MODEL_PARAMS):
	$(MAKE) model-fit

model-pattern: $(MODEL_PARAMS)
	python3 model/sweeps.py pattern $(MODEL_PARAMS) build/model-pattern

model-load: $(MODEL_PARAMS)
	python3 model/sweeps.py load $(MODEL_PARAMS) build/model-load

$(TRIM_SAMPLES)/spec/trim: | sar-step
	signoff sim $(CONFIG) trim --corner tt --samples 10 -j 2 --out $(TRIM_SAMPLES)

model-trim: $(MODEL_PARAMS) $(TRIM_SAMPLES)/spec/trim
	python3 model/sweeps.py trim $(MODEL_PARAMS) build/model-trim --samples $(TRIM_SAMPLES)/spec/trim

model-test:
	python3 -m pytest -q tests/test_model_bench.py
