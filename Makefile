# hamstack build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := hs_predrv hs_lvlshift hs_outstage hs_tail hs_bias
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := build/stimuli/prbs7.pwl build/stimuli/step.pwl
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists stimuli test signoff clean block

all: netlists stimuli

netlists: $(NETLISTS)

# xschem stops with no netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $<
	@test -s $@ || { echo "no netlist for $<" >&2; exit 1; }

stimuli: $(STIMULI)

build/stimuli/prbs7.pwl: hamstack/stimulus.py
	@mkdir -p build/stimuli
	$(PYTHON) -m hamstack.stimulus prbs7 $@

build/stimuli/step.pwl: hamstack/stimulus.py
	@mkdir -p build/stimuli
	$(PYTHON) -m hamstack.stimulus step $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# one block bench in its own run folder: make block BENCH=benches/blocks/NAME.sp [CORNER=tt|ss|ff]
# A bench that includes corner.inc takes its models and corner name from benches/blocks/corners.
CORNER ?= tt
RUN_DIR = build/run/$(notdir $(basename $(BENCH)))_$(CORNER)
block:
	@test -n "$(BENCH)" || { echo "usage: make block BENCH=benches/blocks/NAME.sp [CORNER=tt]" >&2; exit 2; }
	@test -f benches/blocks/corners/$(CORNER).inc || { echo "no corner $(CORNER) in benches/blocks/corners" >&2; exit 2; }
	@mkdir -p $(RUN_DIR)
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN_DIR)/
	@cp benches/blocks/corners/$(CORNER).inc $(RUN_DIR)/corner.inc
	cd $(RUN_DIR) && ngspice -b $(CURDIR)/$(BENCH)
