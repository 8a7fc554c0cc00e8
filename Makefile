SHELL := /bin/bash
CONFIG ?= signoff/tislew.toml
BLOCKS ?= benches/blocks.toml
CORNER ?= tt
BENCH ?= channel

.PHONY: help sim block test signoff pytest pending bench-times
help:
	@echo "make sim BENCH=x CORNER=y    one sign-off bench at one corner (signoff sim)"
	@echo "make block BENCH=x CORNER=y  one design-time block bench (benches/blocks.toml)"
	@echo "make channel-plot            the channel at typical, with docs/channel_tt.png"
	@echo "make sar | sar-lint | sar-block   the search logic: build for d_cosim, lint, block bench"
	@echo "make logic | flow            the logic's bench and reset test; the stock OpenROAD flow"
	@echo "make sweep-drift | sweep-trim   trim DAC sweeps outside CI, recorded in doc/sweeps.md"
	@echo "make model-fit | model-pattern | model-load | model-trim   the real-number model's sweeps (doc/model.md)"
	@echo "make test                    what CI runs: unit tests, then signoff run, then the pending list"

test: sar sar-step pytest layout-rules pending signoff bench-times

pytest:
	python3 -m pytest -q tests

signoff: sar sar-step layout
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "==== signoff run $$c"; signoff run $$c; done

# wall time of each sign-off run, from its folder's deck and log
bench-times:
	@echo "==== time of each bench run (s)"
	@for d in build/signoff/*/spec/*/*/; do \
	  if [ -f $$d/run.sp ] && [ -f $$d/run.log ]; then \
	    echo "$$(( $$(stat -c %Y $$d/run.log) - $$(stat -c %Y $$d/run.sp) )) $${d#build/signoff/}"; fi; \
	done

pending:
	@echo "==== signoff/pending: every figure not yet met, every part not yet built"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# search logic (SAR)
# The logic compiled for ngspice's d_cosim (simulation="ivlng"): Icarus writes a .vvp that the
# harness benches/sar_io.inc names as $ROOT/build/sar/tislew_sar.vvp; d_cosim loads
# /usr/local/lib/ngspice/ivlng.so, which runs it in libvvp with the ivlng.vpi module.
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

# whole-channel benches, trim and channel
# The trim bench's fixture: the search logic unchanged plus a bench-only wrapper that steps the
# found code to k, k-1, k+1 after the search (benches/tislew_sar_step.sv, not product logic).
# The harness tislew_sar_io takes it through its instance parameter vvp.
SAR_STEP_SV  := benches/tislew_sar_step.sv
SAR_STEP_VVP := build/sar/tislew_sar_step.vvp

.PHONY: sar-step channel-plot test-plot
sar-step: $(SAR_STEP_VVP)

$(SAR_STEP_VVP): $(SAR_RTL) $(SAR_STEP_SV)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tislew_sar_step -o $@ $(SAR_RTL) $(SAR_STEP_SV)

# The gray-level pattern at typical, plotted: the channel bench writes IN, OUT and FAR over the
# pattern (wrdata, channel_wave.data in its run folder); scripts/plot_channel.py draws them.
CHANNEL_OUT  := build/signoff/tislew.sim.channel
CHANNEL_WAVE := $(CHANNEL_OUT)/spec/channel/tt/channel_wave.data

channel-plot: sar
	signoff sim $(CONFIG) channel --corner tt --out $(CHANNEL_OUT)
	python3 scripts/plot_channel.py $(CHANNEL_WAVE) docs/channel_tt.png

test-plot:
	python3 -m pytest -q tests/test_plot_channel.py

# sweeps outside CI
# Each writes its run folders under build/sweeps/; the results are recorded in doc/sweeps.md.
CROSSINGS := ss_hot,ff_hot_lo,ff_cold_hi,sf_cold,fs_cold,ss_rcbcs,ff_rcwcs
JOBS ?= 4

.PHONY: sweep-crossings
sweep-crossings: sar
	signoff sim $(BLOCKS) bias core trimdac loop --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/sweeps/crossings
	signoff sim $(BLOCKS) lsup lsdn --corner ls_sf,ls_fs,$(CROSSINGS) -j $(JOBS) \
	  --out build/sweeps/crossings_ls

# sweep-drift: the drift bench on 100 mismatch samples at tt; drift_fit.txt holds each sample's
# code and signed drift, and the drift per code of distance from the balance code 16 fitted over
# all samples. sweep-trim: the trim bench on 30 samples drawn with another seed than CI's, at tt
# and ss_cold; VIEW=--schematic runs it on the schematic.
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
# layout/tislew_core.py places the kit's PCells (library SG13_dev) for tislew_core and writes
# build/gds/tislew_core.gds; signoff/tislew_core.toml judges it (DRC, LVS, core_pm_10p).
PYTHON_EXE ?= python3
CORE_GDS := build/gds/tislew_core.gds

.PHONY: layout layout-rules layout-png
layout:
	$(PYTHON_EXE) layout/tislew_core.py $(CORE_GDS)

# LU.b and the space beside wide lines, which the kit's deck does not check (exit 1 on a miss)
layout-rules: layout
	python3 scripts/layout_rules.py $(CORE_GDS)

layout-png: layout
	python3 scripts/layout_png.py $(CORE_GDS) docs/layout_core.png 800 733

# real-number model
# The sweeps take the model's parameters from one model bench run at tt (model-fit); model-trim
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
