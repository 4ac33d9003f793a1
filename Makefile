# ============================================================================
# Makefile: netlists, demonstration run and sign-off of balpfm
# ============================================================================

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT    ?= /opt/pdk
MODELS      := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
HD_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BUILD       := build
SCHEMATICS  := $(wildcard xschem/*.sch)
NETLISTS    := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
LVS_NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/lvs/%.spice,$(SCHEMATICS))
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem wants a writable ~/.xschem, so it gets a home of its own
XSCHEM      := HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all netlists run test review clean

all: netlists

netlists: $(NETLISTS) $(LVS_NETLISTS)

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
# Demonstration: 100 nA at typical, outside sign-off
# ----------------------------------------------------------------------------
$(BUILD)/run/function_tt.sp: benches/function.sp $(NETLISTS) spice/balpfm_counter.sp
	@mkdir -p $(@D)
	{ echo "balpfm function at tt, 1.8 V, 27 C"; \
	  echo ".lib $(MODELS) tt"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.8"; \
	  echo ".include $(HD_CELLS)"; \
	  for f in $(NETLISTS) spice/balpfm_counter.sp; do echo ".include $(CURDIR)/$$f"; done; \
	  sed 1d benches/function.sp | sed 's|\.\./spice/|$(CURDIR)/spice/|'; } > $@

run: $(BUILD)/run/function_tt.sp
	printf "set num_threads=1\nset ngbehavior=hsa\n" > $(BUILD)/run/.spiceinit
	cd $(BUILD)/run && SPICE_USERINIT_DIR=. ngspice -b function_tt.sp > function_tt.log 2>&1
	@grep -E '^(sub[0-9]+|counts|va|vb|reading_na|count_error_pct|power_uw) ' $(BUILD)/run/function_tt.log

# ----------------------------------------------------------------------------
# Review runs too long for CI, recorded in runs/ whatever their result
# ----------------------------------------------------------------------------
review: netlists
	@mkdir -p runs
	status=0; signoff sim signoff/balpfm.toml calcharge gaprace --corner tt > runs/review_tt.txt 2>&1 || status=$$?; \
	cat runs/review_tt.txt; exit $$status

# ----------------------------------------------------------------------------
# Sign-off: every configuration, then the open items
# ----------------------------------------------------------------------------
test: netlists
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	exit $$status

clean:
	rm -rf $(BUILD)
