# Makefile  zanda-mixer benches, tests and sign-off

SIGNOFF ?= signoff
PYTHON  ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
CONFIG  := signoff/zanda_mixer.toml

.PHONY: all sim test unit signoff pending blocks layout cosim crossings seq seq-settle trim-seq screen-mismatch flow model-sweep twotone clean

all: test

# main bench at typical: the whole circuit from power-down
sim: cosim
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) gain --corner tt

# test-mode sequencer in Icarus: self-checking bench around the model, reset test
seq:
	bash benches/icarus.sh seq_tb failures "FAIL " benches/seq_tb.sv rtl/zm_seq.sv model/zanda_mixer.sv
	bash benches/icarus.sh seq_reset unknown_outputs "unknown: " benches/seq_reset.sv rtl/zm_seq.sv

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# everything CI runs: unit tests, then sign-off of each configuration
test: unit signoff pending

# drawn core: GDS from the kit's PCells (never committed) and its picture
layout: build/gds/zm_core.gds doc/zm_core_layout.png

build/gds/zm_core.gds: layout/zm_core.py
	$(PYTHON_EXE) layout/zm_core.py $@

doc/zm_core_layout.png: build/gds/zm_core.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

# the sequencer compiled for the function bench's co-simulation (d_cosim, Icarus)
cosim: build/sim/zm_seq.vvp

build/sim/zm_seq.vvp: benches/zm_seq_cosim.sv rtl/zm_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

signoff: layout cosim
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# block benches, outside CI
CORNER ?= tt
blocks:
	for b in blk_lvlup blk_lolim blk_wcomp; do \
	  $(SIGNOFF) sim benches/blocks.toml $$b --corner $(CORNER); done

# the sequencer's settling count, outside CI: the function bench waiting 4 cycles at
# the corners of SETTLE_CORNERS (benches/settle.toml); logs in build/settle
SETTLE_CORNERS ?= tt ss_hot ss_cold
seq-settle: layout cosim
	mkdir -p build/settle
	$(PYTHON) benches/function_stim.py --settle 4 > build/settle/function_stim.inc
	sed 's#\$$ROOT/benches/function_stim.inc#$$ROOT/build/settle/function_stim.inc#' \
	  benches/function.sp > build/settle/function.sp
	for c in $(SETTLE_CORNERS); do \
	  $(SIGNOFF) sim benches/settle.toml function_settle4 --corner $$c --samples 0 \
	    > build/settle/$$c.log 2>&1 || echo "failed at $$c" >> build/settle/failed.txt; \
	  grep -h "wait" build/settle/$$c.log | tail -n 12; done

# the trim search with zm_seq holding test mode (co-simulated), outside CI: the DC search
# as the reference, then the same search through zm_seq at tt (benches/trim_seq.toml);
# the nominal part, or TRIM_SEQ_SAMPLES mismatch samples; logs in build/trim-seq
TRIM_SEQ_SAMPLES ?= 0
TRIM_SEQ_RUN = build/trim-seq/tt-samples$(TRIM_SEQ_SAMPLES)
trim-seq: layout cosim
	mkdir -p build/trim-seq
	@start=$$(date +%s); $(SIGNOFF) sim benches/trim_seq.toml trim_seq --corner tt -j 2 \
	  --samples $(TRIM_SEQ_SAMPLES) --out $(TRIM_SEQ_RUN) > $(TRIM_SEQ_RUN).log 2>&1; \
	  rc=$$?; echo "wall time $$(( $$(date +%s) - start )) s, exit $$rc" >> $(TRIM_SEQ_RUN).log; \
	  grep -h -E "coarse|fine|^v0_|_code|agree|readings" $(TRIM_SEQ_RUN)/spec/trim_seq/*/run.log; \
	  grep -v "^Note" $(TRIM_SEQ_RUN).log; exit $$rc

# the production screen on trimmed mismatch samples, outside CI: the screen bench at tt
# (row screen_mismatch) and at the crossing of best-case passives with slow devices,
# 85 C, 3.0 V (benches/crossings.toml); each sample's code, readings, gains and margins
SCREEN_CORNERS ?= tt rbcs_ss_hot
SCREEN_SAMPLES ?= 10
screen-mismatch: layout cosim
	mkdir -p build/screen
	@for c in $(SCREEN_CORNERS); do start=$$(date +%s); \
	  $(SIGNOFF) sim benches/crossings.toml screen --corner $$c --samples $(SCREEN_SAMPLES) -j 2 \
	    --out build/screen/$$c > build/screen/$$c.log 2>&1; rc=$$?; \
	  echo "wall time $$(( $$(date +%s) - start )) s, exit $$rc" >> build/screen/$$c.log; \
	  grep -v "^Note" build/screen/$$c.log; done

# range crossings, outside CI: each block's bench at each crossing corner of
# benches/crossings.toml, one crossing a job (make -j 6 crossings), each run in a folder of
# its own under build/crossings; every log is kept, failures too
CROSSINGS ?= ss_cold_hv ff_hot_lv rwcs_ff_cold rwcs_ff_hot rbcs_ss_cold rbcs_ss_hot
CROSS_BENCHES ?= blk_lvlup blk_lolim blk_wcomp bias trim wake gain tmgain dclin vce_trim function screen
# CROSS_AT=iref_scale=1 keeps rows held at iref's tolerance ends to the nominal reference
CROSS_AT ?=
crossings: $(addprefix crossing-,$(CROSSINGS))
	@cat build/crossings/failed.txt 2>/dev/null || echo "no bench failed at the crossings"

crossing-%: layout cosim
	mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$b --corner $* --samples 0 -j 1 \
	    $(if $(CROSS_AT),--at $(CROSS_AT)) \
	    --out build/crossings/$*.$$b > build/crossings/$$b.$*.log 2>&1 \
	    || echo "failed: $$b at $*" >> build/crossings/failed.txt; \
	  tail -n 3 build/crossings/$$b.$*.log; done

# test-mode sequencer through the stock OpenROAD flow (build/flow): violations, slack
# and the routed block's picture
flow:
	bash flow/run.sh
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/flow/results/ihp-sg13g2/zm_seq/base/6_final.gds \
	  -rd png=doc/zm_seq_layout.png

# the model's long records at typical, outside CI: the model bench for the parameters and
# the transistor records, then the model's sweeps (doc/model-sweep.md) and the datasheet's
# plots. A bench that fails leaves no model_params.json, so the sweep stops there too.
MODEL_RUN := build/signoff/zanda_mixer.sim.model/spec/model/tt
SWEEP_DIR := build/model-sweep
model-sweep: layout
	mkdir -p $(SWEEP_DIR)
	rm -f $(SWEEP_DIR)/bench_seconds
	@start=$$(date +%s); $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0; \
	  echo "== model bench: exit $$?"; echo $$(( $$(date +%s) - start )) > $(SWEEP_DIR)/bench_seconds
	$(PYTHON) benches/model_sweep.py $(MODEL_RUN) $(SWEEP_DIR)
	$(PYTHON) doc/plot_model.py $(MODEL_RUN) $(SWEEP_DIR)

# the transistor two-tone at typical, outside CI: tones 1 MHz apart at three levels 6 dB
# apart, 1.1 us records, two at once (about an hour); doc/twotone.md from its run, a
# failed run too. The log stays in build/twotone.log, the run in build/twotone.
TWOTONE_RUN := build/twotone
twotone: layout
	mkdir -p $(TWOTONE_RUN)
	-$(SIGNOFF) sim benches/twotone.toml twotone --corner tt --samples 0 \
	  --out $(TWOTONE_RUN) 2>&1 | tee build/twotone.log
	$(PYTHON) benches/twotone.py --doc $(TWOTONE_RUN)/spec/twotone/tt doc/twotone.md

clean:
	rm -rf build
