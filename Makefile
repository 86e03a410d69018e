XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   := python3
SIGNOFF  := signoff
JOBS     := $(shell nproc)
CONFIG   := signoff/etalif.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS    := etalif_bias etalif_ifa etalif_gm etalif_testosc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAIN_BENCHES := function trim im3 testmode

.PHONY: all deps netlists rtl benches blocks test pytest signoff prototype calibrate crossed clean
all: deps netlists rtl benches

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

netlists: $(NETLISTS)

# xschem exits non-zero after writing a good netlist, so the rule checks for the subcircuit line instead
build/netlist/%.spice: xschem/%.sch xschem/params.sh
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	-$(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; rm -f $@; exit 1; }
	@sh xschem/params.sh $* $@

RTL := rtl/etalif_counter.sv rtl/etalif_counter_cosim.sv
rtl: build/rtl/etalif_counter_cosim_model.sp

build/rtl/etalif_counter_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s etalif_counter_cosim -o $@ $(RTL)

# ngspice lowercases the d_cosim path, so a checkout path with capitals is refused here
build/rtl/etalif_counter_cosim_model.sp: build/rtl/etalif_counter_cosim.vvp
	@case "$(CURDIR)" in *[A-Z]*) echo "d_cosim cannot load from $(CURDIR): ngspice lowercases the path"; exit 1;; esac
	echo '.model etalif_counter_cosim_vvp d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"]' >$@

benches: netlists rtl
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# BLOCK DECKS AT EACH CORNER
# Each deck runs at every corner of the limits file, in build/blocks/DECK_CORNER/.
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

blocks: netlists
	$(PYTHON) -m etalif.blocks $(BLOCK_DECKS)

prototype:
	$(PYTHON) -m etalif.prototype

# Trim constants of etalif.trim (rho and the slice exponent), taken at tt
calibrate: netlists
	$(SIGNOFF) sim benches/calibrate.toml calibrate --corner tt --out build/calibrate

# Channel benches at the two corners that cross the passives against the transistors
CROSSED_CORNERS := ss_rclow ff_rchigh
crossed: netlists rtl
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in trim im3; do \
		$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$${bench}_$$corner || status=1; \
	done; done; exit $$status

pytest: deps netlists rtl
	$(PYTHON) -m pytest -q

# every configuration in signoff/, the channel's and the L2 core's
signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
