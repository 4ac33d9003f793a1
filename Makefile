# ============================================================================
# Makefile: netlists, demonstration run and sign-off of balpfm
# ============================================================================

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BUILD       := build
SCHEMATICS  := $(wildcard xschem/*.sch)
NETLISTS    := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
LVS_NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/lvs/%.spice,$(SCHEMATICS))
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem wants a writable ~/.xschem, so it gets a home of its own
XSCHEM      := HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC)

# Magic in batch with the kit's set-up; each leaf is drawn flat by its script
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAVES      := balpfm_di balpfm_capbank balpfm_comparator balpfm_oneshot
# leaves of the channel beside the core, kept out of the core's LVS netlist
CHANNEL_LEAVES := balpfm_calsrc balpfm_counter
LAYOUTS     := $(patsubst %,$(BUILD)/mag/%.mag,$(LEAVES) balpfm_core $(CHANNEL_LEAVES) balpfm)
PYTHON_EXE  ?= python3

# Python for the tests and command benches: a virtual environment made from
# a Python 3.11, because the system's python3 refuses pip
PYTHON_BASE ?= python3.11
VENV        := $(BUILD)/venv
VENV_PATH   := $(CURDIR)/$(VENV)/bin:$(PATH)

# commit named by every record under runs/
COMMIT      := $(shell git rev-parse HEAD)$(shell git diff --quiet HEAD -- . ':!runs' 2>/dev/null || echo ' with uncommitted changes')

.PHONY: all venv netlists layout run test review crossings drawing noise plots wireloads record calstep calibrate calibrate-record linearity clean

all: netlists layout

layout: $(LAYOUTS)

$(BUILD)/mag/balpfm_core.mag: $(patsubst %,$(BUILD)/mag/%.mag,$(LEAVES))
$(BUILD)/mag/balpfm.mag: $(patsubst %,$(BUILD)/mag/%.mag,balpfm_core $(CHANNEL_LEAVES))
$(BUILD)/mag/balpfm_core.mag $(BUILD)/mag/balpfm.mag: layout/placement.tcl
$(BUILD)/mag/balpfm_capbank.mag $(BUILD)/mag/balpfm_calsrc.mag: layout/leaf_drawing.tcl

$(BUILD)/mag/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 </dev/null
	@! grep -q -i '^error\|tcl error\|invalid command' $(@D)/$*.log || { echo "$@: script failed, see $(@D)/$*.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written, see $(@D)/$*.log"; exit 1; }

netlists: $(NETLISTS) $(LVS_NETLISTS) $(BUILD)/lvs/balpfm_core.spice $(BUILD)/lvs/balpfm.spice

# The core's LVS schematic: the drawn leaves, then the core without its
# estimated wire loads (cw*)
$(BUILD)/lvs/balpfm_core.spice: $(patsubst %,$(BUILD)/lvs/%.spice,$(LEAVES)) spice/balpfm_core.sp
	{ cat $(patsubst %,$(BUILD)/lvs/%.spice,$(LEAVES)); grep -v '^cw' spice/balpfm_core.sp; } > $@

# The channel's LVS schematic: the six leaves, then the core and the channel
# without their wire loads
$(BUILD)/lvs/balpfm.spice: $(BUILD)/lvs/balpfm_core.spice $(BUILD)/lvs/balpfm_calsrc.spice spice/balpfm_counter.sp spice/balpfm.sp
	{ cat $(BUILD)/lvs/balpfm_core.spice $(BUILD)/lvs/balpfm_calsrc.spice spice/balpfm_counter.sp; grep -v '^cw' spice/balpfm.sp; } > $@

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/home/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "$@: netlist cut off"; exit 1; }

$(BUILD)/lvs/%.spice: xschem/%.sch | $(BUILD)/home/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o $(@D) -N $(@F) $< >$(BUILD)/lvs/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "$@: netlist cut off"; exit 1; }

$(BUILD)/home/.xschem:
	@mkdir -p $@

# ----------------------------------------------------------------------------
# Demonstration: the channel converting 100 nA at typical, drawn leaves
# extracted, outside sign-off
# ----------------------------------------------------------------------------
run: netlists layout
	signoff sim signoff/balpfm.toml function --corner tt

# ----------------------------------------------------------------------------
# Review runs too long for CI, recorded in runs/ whatever their result
# ----------------------------------------------------------------------------
review: netlists layout
	@mkdir -p runs
	status=0; \
	{ echo "# written by make review: signoff sim review/balpfm_review.toml calcharge gaprace --corner tt"; \
	  echo "commit $(COMMIT)"; \
	  signoff sim review/balpfm_review.toml calcharge gaprace --corner tt 2>&1 || status=$$?; } > runs/review_tt.txt; \
	cat runs/review_tt.txt; exit $$status

# ----------------------------------------------------------------------------
# Each block's shortest bench at the corner crossings, recorded in runs/
# whatever the result; benches run side by side, corners one after another
# ----------------------------------------------------------------------------
CROSSING_BENCHES := trip startup biasstart mirror countcharge function
CROSSING_CORNERS := ss_cold_typrc ff_hot_lowvdd ss_cold_lowrc ff_hot_highrc

crossings: netlists layout
	@mkdir -p runs $(BUILD)/crossings
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/balpfm_crossings.toml $$bench --corner $$corner --samples 0 2>&1 \
	      || echo "$$bench $$corner: signoff sim exit $$?"; \
	  done > $(BUILD)/crossings/$$bench.txt & \
	done; wait
	{ echo "# written by make crossings: signoff sim crossings/balpfm_crossings.toml BENCH --corner CORNER --samples 0"; \
	  echo "# BENCH in $(CROSSING_BENCHES)"; \
	  echo "# CORNER in $(CROSSING_CORNERS)"; \
	  echo "commit $(COMMIT)"; \
	  for bench in $(CROSSING_BENCHES); do echo; cat $(BUILD)/crossings/$$bench.txt; done; } > runs/crossings.txt
	@cat runs/crossings.txt

# ----------------------------------------------------------------------------
# Cost of drawing the calibration source and the counter: count charge and
# power with both as schematics, then on the extracted channel, each
# recorded in runs/ whatever the result
# ----------------------------------------------------------------------------
DRAWING_BENCHES := function countcharge

drawing: drawing-undrawn drawing-drawn

drawing-%: netlists layout
	@mkdir -p runs
	status=0; \
	{ echo "# written by make drawing-$*: signoff sim -j 2 review/balpfm_$*.toml $(DRAWING_BENCHES)"; \
	  echo "commit $(COMMIT)"; \
	  signoff sim -j 2 review/balpfm_$*.toml $(DRAWING_BENCHES) 2>&1 || status=$$?; } > runs/drawing_$*.txt; \
	cat runs/drawing_$*.txt; exit $$status

# ----------------------------------------------------------------------------
# Start-up calibration on transistors at typical, outside CI, recorded in
# runs/ whatever the result; calstep proves its maximum step first
# ----------------------------------------------------------------------------
CALIBRATE   := calibrate/balpfm_calibrate.toml
CALIBRATION := $(BUILD)/signoff/balpfm_calibrate.sim.calibrate/spec/calibrate/tt

calstep: netlists layout
	@mkdir -p runs
	status=0; \
	{ echo "# written by make calstep: signoff sim -j 3 $(CALIBRATE) calstep --corner tt --at iph=200n,100n,20n --at step=50n,20n,10n,5n"; \
	  echo "commit $(COMMIT)"; \
	  signoff sim -j 3 $(CALIBRATE) calstep --corner tt --at iph=200n,100n,20n --at step=50n,20n,10n,5n 2>&1 || status=$$?; } > runs/calstep.txt; \
	cat runs/calstep.txt; exit $$status

$(BUILD)/calibrate/calibrate_top.vvp: benches/calibrate_top.sv $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

calibrate: netlists layout $(BUILD)/calibrate/calibrate_top.vvp
	@mkdir -p runs
	@mkdir -p $(BUILD)/calibrate; echo "$(COMMIT)" > $(BUILD)/calibrate/commit.txt
	status=0; \
	signoff sim -j 1 $(CALIBRATE) calibrate --corner tt > $(BUILD)/calibrate/signoff.txt 2>&1 || status=$$?; \
	$(MAKE) --no-print-directory calibrate-record; exit $$status

# The record is taken from the run folder, so it also serves a run that is
# still going or was stopped: it then lists the stages finished so far.
calibrate-record:
	@mkdir -p runs
	@{ echo "# written by make calibrate-record from $(CALIBRATION) (transistors, tt)"; \
	  test -f $(CALIBRATION)/run.sp || { echo "# no calibration run"; exit 0; }; \
	  echo "commit $$(cat $(BUILD)/calibrate/commit.txt)"; \
	  echo "# run started $$(date -u -r $(CALIBRATION)/run.sp '+%F %T UTC'), record taken $$(date -u '+%F %T UTC')"; \
	  echo; \
	  echo "# search stages from the logic, stage 0 settles"; \
	  cat $(CALIBRATION)/calibrate_trials.txt 2>/dev/null || echo "# no stage finished"; \
	  echo; \
	  if grep -q '^Total analysis time' $(CALIBRATION)/run.log 2>/dev/null; then \
	    echo "# figures of the deck and the logic"; \
	    grep -E '^(final_code|cal_fail|cal_done_flag|cal_end_us|cal_reads|cal_counts_read|cal_resets|lost_counts|max_step_ns|logic_[a-z_]+) += ' $(CALIBRATION)/run.log || echo "# no figures"; \
	    sed -n 's/^Total analysis time (seconds) = */ngspice_cpu_s = /p' $(CALIBRATION)/run.log; \
	  else \
	    pid=; for candidate in $$(pgrep -x ngspice); do \
	      tr '\0' ' ' < /proc/$$candidate/cmdline | grep -q "$(CALIBRATION)/run.sp" && pid=$$candidate; \
	    done; \
	    if [ -n "$$pid" ]; then \
	      echo "# the run had not ended; ngspice CPU so far $$(ps -o times= -p $$pid | tr -d ' ') s"; \
	    else \
	      echo "# the run ended without its figures; see $(CALIBRATION)/run.log"; \
	    fi; \
	  fi; \
	  test -f $(BUILD)/calibrate/signoff.txt && { echo; echo "# signoff sim"; cat $(BUILD)/calibrate/signoff.txt; } || true; \
	} > runs/calibrate.txt
	@cat runs/calibrate.txt

# ----------------------------------------------------------------------------
# Comparator noise at its switching point and the share of its resistor,
# from .noise on the schematic at typical, recorded in runs/
# ----------------------------------------------------------------------------
noise: netlists
	@mkdir -p runs $(BUILD)/noise
	printf "set num_threads=1\n" > $(BUILD)/noise/.spiceinit
	{ echo "# written by make noise: ngspice -b benches/dev_noise.sp (schematic, tt, 27 C)"; \
	  echo "commit $(COMMIT)"; \
	  SPICE_USERINIT_DIR=$(BUILD)/noise ngspice -b benches/dev_noise.sp 2>&1 \
	    | grep -E '^(vb_v|out_v|input_uv|output_uv|resistor_uv|resistor_share_pct) '; } > runs/comparator_noise.txt
	@cat runs/comparator_noise.txt

# ----------------------------------------------------------------------------
# Dense error of reading on the model at each corner, with the parameters
# of the model bench's last nominal runs, recorded in runs/
# ----------------------------------------------------------------------------
LINEARITY_FROM := $(BUILD)/signoff/balpfm/spec/model

linearity:
	@for corner in tt ss_cold ff_hot; do \
	  test -s $(LINEARITY_FROM)/$$corner/command.log || \
	    { echo "linearity: no model run at $$corner in $(LINEARITY_FROM); run the model bench there first or set LINEARITY_FROM"; exit 1; }; \
	done
	@mkdir -p runs $(BUILD)/linearity
	{ echo "# written by make linearity: python3 benches/linearity.py $(LINEARITY_FROM) (model, parameters of each corner's nominal model run)"; \
	  echo "commit $(COMMIT)"; \
	  python3 benches/linearity.py $(LINEARITY_FROM) $(BUILD)/linearity; } > $(BUILD)/linearity/record.txt
	cp $(BUILD)/linearity/record.txt runs/linearity.txt
	@tail -4 runs/linearity.txt

# ----------------------------------------------------------------------------
# Pictures of the drawn core, its neighbours and the channel for the
# documents (committed with this rule)
# ----------------------------------------------------------------------------
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/mag/balpfm_core.gds doc/balpfm_core.png
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/mag/balpfm_calsrc.gds doc/balpfm_calsrc.png
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/mag/balpfm_counter.gds doc/balpfm_counter.png
	$(PYTHON_EXE) doc/plot_layout.py $(BUILD)/mag/balpfm.gds doc/balpfm.png
	python3 doc/plot_datasheet.py runs doc

# ----------------------------------------------------------------------------
# Wiring that the core and the channel add between their blocks, for the
# loads in spice/balpfm_core.sp, spice/balpfm.sp and the trip bench
# ----------------------------------------------------------------------------
wireloads: netlists layout
	signoff extract signoff/balpfm_channel.toml
	signoff extract signoff/balpfm_core.toml
	signoff extract signoff/balpfm.toml $(LEAVES) $(CHANNEL_LEAVES)
	python3 layout/wireloads.py $(BUILD)/extracted

# ----------------------------------------------------------------------------
# Virtual environment with the test runner
# ----------------------------------------------------------------------------
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest
	@test -x $@

# ----------------------------------------------------------------------------
# Sign-off: every configuration side by side, then the open items; python3
# is the environment's, for the command benches too
# ----------------------------------------------------------------------------
test: venv netlists layout
	@export PATH=$(VENV_PATH); status=0; \
	python3 -m pytest -q tests || status=1; \
	mkdir -p $(BUILD)/test; rm -f $(BUILD)/test/*; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { if signoff run $$config > $(BUILD)/test/$$name.txt 2>&1; then echo 0; else echo 1; fi > $(BUILD)/test/$$name.exit; } & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; cat $(BUILD)/test/$$name.txt; \
	  test "$$(cat $(BUILD)/test/$$name.exit 2>/dev/null)" = 0 || { echo "$$config: signoff run failed"; status=1; }; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	exit $$status

# ----------------------------------------------------------------------------
# Record of the last make test: its table of rows and each bench's time
# ----------------------------------------------------------------------------
record:
	@mkdir -p runs
	for config in $(notdir $(basename $(CONFIGS))); do \
	  for file in table.md values.csv; do \
	    test -s $(BUILD)/signoff/$$config/spec/$$file || { echo "missing $(BUILD)/signoff/$$config/spec/$$file"; exit 1; }; \
	  done; \
	  { echo "Copied by make record from build/signoff/$$config/spec/table.md after make test."; echo; \
	    echo "commit $(COMMIT)"; echo; \
	    cat $(BUILD)/signoff/$$config/spec/table.md; } > runs/$${config}_table.md; \
	  { echo "# copied by make record from build/signoff/$$config/spec/values.csv after make test"; \
	    echo "commit $(COMMIT)"; \
	    cat $(BUILD)/signoff/$$config/spec/values.csv; } > runs/$${config}_values.csv; \
	done
	{ echo "# written by make record from build/signoff/*/spec after make test"; \
	  echo "commit $(COMMIT)"; \
	  echo "# configuration bench corner minutes, from the first netlist written to the last log (samples together)"; \
	  declare -A first last; \
	  for dir in $(BUILD)/signoff/*/spec/*/*/; do \
	    log=$$dir/run.log; [ -f $$log ] || log=$$dir/command.log; [ -f $$log ] || continue; \
	    corner=$$(basename $$dir); corner=$${corner%%_sample_*}; \
	    bench=$$(basename $$(dirname $$dir)); config=$$(basename $$(dirname $$(dirname $$(dirname $$dir)))); \
	    key="$$config $$bench $$corner"; \
	    start=$$(stat -c %Y $$dir/cells.spice); end=$$(stat -c %Y $$log); \
	    [ -z "$${first[$$key]:-}" ] || [ $$start -lt $${first[$$key]} ] && first[$$key]=$$start; \
	    [ -z "$${last[$$key]:-}" ] || [ $$end -gt $${last[$$key]} ] && last[$$key]=$$end; \
	  done; \
	  for key in "$${!first[@]}"; do echo "$$key $$(( ($${last[$$key]} - $${first[$$key]} + 30) / 60 ))"; done | sort; \
	  echo; echo "# configuration phase seconds, as signoff run reported them in report.json"; \
	  for report in $(BUILD)/signoff/*/report.json; do \
	    python3 -c 'import json, sys; d = json.load(open(sys.argv[1])); [print(d["name"], k, v["seconds"]) for k, v in d["checks"].items() if "seconds" in v]' $$report; \
	  done; } > runs/ci_times.txt
	for corner in tt ss_cold ff_hot; do \
	  log=$(BUILD)/signoff/balpfm/spec/model/$$corner/command.log; \
	  test -s $$log || { echo "missing $$log"; exit 1; }; \
	  { echo "# copied by make record from $$log after make test (model, nominal run at $$corner)"; \
	  echo "commit $(COMMIT)"; \
	    cat $$log; } > runs/model_$$corner.txt; \
	done
	@cat $(patsubst signoff/%.toml,runs/%_table.md,$(CONFIGS)) runs/ci_times.txt

clean:
	rm -rf $(BUILD)
