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

.PHONY: all netlists stimuli test signoff clean block layout layout-png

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

# LAYOUT
# The npn13G2 come from the kit's KLayout PCell (Nx=10) and are read into Magic as
# fixed cells. Magic's GDS lacks EXTBlock on rppd, which extblock.py adds.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: netlists build/layout/hs_outstage.gds

build/layout/npn13g2_nx10.gds: layout/npn13g2.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/npn13g2.py 10 $@

build/layout/hs_outstage.gds: layout/hs_outstage.tcl layout/extblock.py build/layout/npn13g2_nx10.gds
	@rm -f build/layout/hs_outstage_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hs_outstage.tcl < /dev/null > build/layout/hs_outstage.log 2>&1
	@! grep -q "problems occurred" build/layout/hs_outstage.log || { grep "problems occurred" build/layout/hs_outstage.log >&2; exit 1; }
	@test -s build/layout/hs_outstage_magic.gds || { tail build/layout/hs_outstage.log >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/hs_outstage_magic.gds $@ hs_outstage

layout-png: doc/hs_outstage_layout.png

doc/hs_outstage_layout.png: build/layout/hs_outstage.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1200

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
