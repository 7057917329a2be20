PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
PYTHON ?= python3
XSCHEM ?= xschem
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

SCH_DIR = xschem
SPICE_DIR = build/spice
SIGNOFF ?= signoff
CONFIG = signoff/liftslew.toml
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT_PATH ?= $(PDK_ROOT)/$(PDK)/libs.tech/klayout
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
GDS_DIR = build/gds

SCHEMATICS = $(wildcard $(SCH_DIR)/*.sch)
NETLISTS = $(SCHEMATICS:$(SCH_DIR)/%.sch=$(SPICE_DIR)/%.spice)

# xschem runs started in the same second can exit 1 or cut their netlist
# short unless undo is kept in memory
XSCHEM_TCL = set top_is_subckt 1; set undo_type memory
NETLIST_COMPLETE = NF { last = $$0 } /^\.subckt / { opened++ } /^\.ends/ { closed++ } \
	END { exit !(opened > 0 && opened == closed && last == ".ends") }
XSCHEM_NETLIST = PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) $(XSCHEM) -n -s -q -x \
	--rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)'

.PHONY: all python-packages netlists layouts layout-png test cycle op signoff tolerance mismatch crossings supply-step review clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: netlists layouts

netlists: $(NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem folder,
# so the folder is created before every run. The symbol, where there is one,
# sets the port order.
$(SPICE_DIR)/%.spice: $(SCH_DIR)/%.sch $$(wildcard $(SCH_DIR)/$$*.sym)
	@echo "netlist $< -> $@"
	@mkdir -p "$$HOME/.xschem" $(@D)
	@rm -f $@ $@.part $(@:.spice=.log) $(@:.spice=.out)
	@$(XSCHEM_NETLIST) -o $(abspath $(@D)) -N $(notdir $@).part \
		-l $(abspath $(@:.spice=.log)) $(abspath $<) > $(@:.spice=.out) 2>&1 \
		|| { cat $(@:.spice=.out) $(@:.spice=.log) >&2; rm -f $@.part; \
			echo "$<: xschem failed" >&2; exit 1; }
	@grep -Eq '^\.subckt $*( |$$)' $@.part && awk '$(NETLIST_COMPLETE)' $@.part \
		|| { rm -f $@.part; echo "$@: netlist is empty or cut short" >&2; exit 1; }
	@mv $@.part $@

# Magic exits 0 even when the script stops on an error, so the GDS that the
# script writes last is the proof that it ran to the end
layouts: $(GDS_DIR)/lift_ota.gds

$(GDS_DIR)/lift_ota.gds: layout/lift_ota.tcl tools/rppd_extblock.py
	@echo "layout $< -> $@"
	@mkdir -p $(@D)
	@rm -f $@ $(@:.gds=_magic.gds)
	@LIFT_OTA_GDS=$(abspath $(@:.gds=_magic.gds)) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(@:.gds=.log) 2>&1; \
	if [ ! -s $(@:.gds=_magic.gds) ] || grep -q '^Error' $(@:.gds=.log); then \
		cat $(@:.gds=.log) >&2; rm -f $(@:.gds=_magic.gds); echo "$<: magic failed" >&2; exit 1; fi
	@grep '^lift_ota:' $(@:.gds=.log)
	@$(KLAYOUT_PYTHON) tools/rppd_extblock.py $(@:.gds=_magic.gds) --cell lift_ota --out $@

layout-png: $(GDS_DIR)/lift_ota.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) tools/layout_png.py $< doc/lift_ota_layout.png

# the measurement and plotting packages, installed only when one is missing
PYTHON_PACKAGES = numpy scipy pytest matplotlib
python-packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null \
		|| $(PYTHON) -m pip install -q --no-cache-dir $(PYTHON_PACKAGES)

test: all python-packages
	$(PYTHON) -m pytest -q tests

# signoff sim exits 1 while any row of the bench is missed, so the run's own
# data decide: the folder is emptied first, and the post and the plot must
# both read what this run wrote
CYCLE_RUN = build/signoff/liftslew.sim.cycle/spec/cycle/typ
cycle: all python-packages
	rm -rf build/signoff/liftslew.sim.cycle
	-$(SIGNOFF) sim $(CONFIG) cycle --corner typ
	$(PYTHON) -m liftslew.post cycle --dir $(CYCLE_RUN) --vdd 1.2
	PYTHONPATH=. $(PYTHON) tools/plot_cycle.py $(CYCLE_RUN)/cycle.dat doc/cycle_typ.png

# operating points of the OTA and its bias at every corner, device probes
# need the schematic's own device names
CORNERS = typ,slow,slow_cold,fast,fast_hot
OP_RUN = build/op
op: all python-packages
	$(SIGNOFF) sim $(CONFIG) op --corner $(CORNERS) --schematic -j 2 --out $(OP_RUN)
	$(PYTHON) tools/op_table.py $(OP_RUN)/spec/op --out doc/operating_point.rst

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lift_ota.toml

# runs too long for ci, with their results recorded in doc/
tolerance: all
	$(PYTHON) tools/tolerance_check.py

# the cycle on fixed-seed mismatch samples, summarized from each sample's
# figures; signoff sim exits 1 for a missed row, so the summary decides
MISMATCH_RUN = build/mismatch
MISMATCH_SAMPLES = 40
mismatch: all python-packages
	rm -rf $(MISMATCH_RUN)
	-$(SIGNOFF) sim $(CONFIG) cycle --corner typ --samples $(MISMATCH_SAMPLES) -j 2 --out $(MISMATCH_RUN)
	$(PYTHON) tools/mismatch_summary.py $(MISMATCH_RUN)/spec/cycle --samples $(MISMATCH_SAMPLES)

# each block's shortest testbench at the crossing that no locked corner covers
CROSSING_RUN = build/crossings
CROSSING_BENCHES = openloop loop slew switches pedestal startup cycle
crossings: all python-packages
	$(PYTHON) tools/crossing_config.py $(CROSSING_RUN)/liftslew.toml
	$(SIGNOFF) sim $(CROSSING_RUN)/liftslew.toml $(CROSSING_BENCHES) --corner slow_cold_high \
		--samples 0 -j 2 --out $(CROSSING_RUN)/run

# a 10 mV VDD step during integration against a steady twin
supply-step: all python-packages
	$(SIGNOFF) sim $(CONFIG) supplystep --corner typ,fast,slow_cold -j 2 --out build/supplystep

# review benches that no locked row reads
review: all
	$(SIGNOFF) sim $(CONFIG) currentlimit --corner typ
	$(SIGNOFF) sim $(CONFIG) currentlimit --corner slow
	$(SIGNOFF) sim $(CONFIG) follower --corner typ
	$(SIGNOFF) sim $(CONFIG) follower --corner slow_cold
	$(SIGNOFF) sim $(CONFIG) follower --corner fast

clean:
	rm -rf build
