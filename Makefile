XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   := python3
SIGNOFF  := signoff
JOBS     := $(shell nproc)
CONFIG   := signoff/etalif.toml

CELLS    := etalif_bias etalif_ifa etalif_gm etalif_testosc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAIN_BENCHES := function trim im3 testmode

.PHONY: all deps netlists schematics rtl benches blocks test pytest signoff prototype clean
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

# The transconductor, IF amplifier and test cells are written by scripts from their size tables
schematics:
	$(PYTHON) xschem/gen/gm.py xschem/etalif_gm.sch
	cd xschem/gen && $(PYTHON) ifa.py ../etalif_ifa.sch && $(PYTHON) testosc.py ../etalif_testosc.sch

benches: netlists rtl
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# BLOCK DECKS AT EACH CORNER
# The decks are written for tt; ss and ff also take the kit's resistor and capacitor corners.
KIT_PARAMS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
BLOCKS_DIR := build/blocks
BLOCK_DECKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
BLOCK_LOGS := $(foreach corner,tt ss ff,$(BLOCK_DECKS:%=$(BLOCKS_DIR)/%_$(corner).log))
DECK_INCLUDE := -e 's|^\.include \.\./\.\./|.include $(CURDIR)/|'

$(BLOCKS_DIR)/%_tt.sp: benches/blocks/%.sp
	@mkdir -p $(@D)
	sed $(DECK_INCLUDE) $< > $@

$(BLOCKS_DIR)/%_ss.sp: benches/blocks/%.sp
	@mkdir -p $(@D)
	sed $(DECK_INCLUDE) -e 's/^\.temp 27$$/.temp -40/' -e 's/^\.param supply=1\.8$$/.param supply=1.7/' \
	    -e 's|^\.lib \(.*\) tt$$|.lib \1 ss\n.include $(KIT_PARAMS)/parameters_res_high.spice\n.include $(KIT_PARAMS)/parameters_cap_high.spice|' $< > $@

$(BLOCKS_DIR)/%_ff.sp: benches/blocks/%.sp
	@mkdir -p $(@D)
	sed $(DECK_INCLUDE) -e 's/^\.temp 27$$/.temp 85/' -e 's/^\.param supply=1\.8$$/.param supply=1.9/' \
	    -e 's|^\.lib \(.*\) tt$$|.lib \1 ff\n.include $(KIT_PARAMS)/parameters_res_low.spice\n.include $(KIT_PARAMS)/parameters_cap_low.spice|' $< > $@

.PRECIOUS: $(BLOCKS_DIR)/%.sp

$(BLOCKS_DIR)/.spiceinit: .spiceinit
	@mkdir -p $(@D)
	cp $< $@

# an error, a failed measure or a deck that printed no figure fails the run
$(BLOCKS_DIR)/%.log: $(BLOCKS_DIR)/%.sp $(BLOCKS_DIR)/.spiceinit $(NETLISTS)
	cd $(@D) && ngspice -b $*.sp > $*.out 2>&1
	! grep -E 'Error|failed|no such' $(@D)/$*.out
	grep -E '^RESULT |^[a-z_0-9]+ = ' $(@D)/$*.out > $@

blocks: $(BLOCK_LOGS)

prototype:
	$(PYTHON) -m etalif.prototype

pytest: deps netlists rtl
	$(PYTHON) -m pytest -q

signoff: netlists rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: pytest signoff

clean:
	rm -rf build
