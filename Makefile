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

.PHONY: all deps netlists rtl layout extracted png model benches blocks flow test pytest signoff prototype calibrate crossed datasheet plots model-im3 model-temperature clean
all: deps netlists rtl layout extracted model benches

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

netlists: $(NETLISTS)

# xschem exits non-zero after writing a good netlist, so the rule checks for the subcircuit line instead
build/netlist/%.spice: xschem/%.sch xschem/params.sh
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	-$(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; rm -f $@; exit 1; }
	@sh xschem/params.sh $* $@

# DRAWN L2 CORE
# The Magic script draws the core into the current folder.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/etalif_gyr2.mag

layout: $(LAYOUT)

$(LAYOUT): layout/etalif_gyr2.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/etalif_gyr2.tcl >etalif_gyr2.log 2>&1 </dev/null
	@! grep -q '^ERROR' $(@D)/etalif_gyr2.log || { grep -A3 '^ERROR' $(@D)/etalif_gyr2.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@ (see $(@D)/etalif_gyr2.log)"; exit 1; }

# The channel simulates the core's extraction with each transistor's fingers joined, as its
# schematic draws them, which halves the transistor count of the test-mode transients.
EXTRACTED := build/layout/etalif_gyr2_merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) spice/etalif_gyr2.sp layout/merge_fingers.py $(NETLISTS)
	$(SIGNOFF) extract signoff/etalif_gyr2.toml etalif_gyr2
	$(PYTHON) layout/merge_fingers.py build/extracted/etalif_gyr2.spice $@

# picture of the drawn core for the design note
png: layout
	$(PYTHON) layout/render.py build/layout/etalif_gyr2.gds doc/etalif_gyr2.png

RTL := rtl/etalif_counter.sv rtl/etalif_counter_cosim.sv
rtl: build/rtl/etalif_counter_cosim_model.sp

build/rtl/etalif_counter_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s etalif_counter_cosim -o $@ $(RTL)

# ngspice lowercases the d_cosim path, so a checkout path with capitals is refused here.
# The output delay of 20 ns is longer than the test-mode bench's largest time step (10 ns), so an
# output of the counter always lands after the analog step that made it. With the default 1 ns,
# d_cosim cut such a step short and then set Icarus back in time ("time reversal"), which voids a run.
build/rtl/etalif_counter_cosim_model.sp: build/rtl/etalif_counter_cosim.vvp Makefile
	@case "$(CURDIR)" in *[A-Z]*) echo "d_cosim cannot load from $(CURDIR): ngspice lowercases the path"; exit 1;; esac
	echo '.model etalif_counter_cosim_vvp d_cosim simulation="ivlng" delay=20n sim_args=["$(CURDIR)/$<"]' >$@

# VERILOG-A MODEL
# signoff/etalif.toml loads the compiled model into every ngspice run, so each target that runs the
# sign-off builds it first.
model: build/model/etalif_gm.osdi

build/model/etalif_gm.osdi: model/etalif_gm.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Records on the model, too long for CI
model-im3: netlists extracted model
	$(SIGNOFF) sim benches/model.toml model_im3 --corner tt --out build/model/im3

model-temperature: netlists extracted model
	$(SIGNOFF) sim benches/model.toml model_temperature --corner tt --out build/model/temperature

benches: netlists rtl extracted model
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# Counter through the kit's OpenROAD flow, into build/flow/
flow:
	sh flow/run.sh

# BLOCK DECKS AT EACH CORNER
# Each deck runs at every corner of the limits file, in build/blocks/DECK_CORNER/.
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

blocks: netlists
	$(PYTHON) -m etalif.blocks $(BLOCK_DECKS)

prototype:
	$(PYTHON) -m etalif.prototype

# Trim constants of etalif.trim (rho and the slice exponent), taken at tt
calibrate: netlists rtl layout extracted
	$(SIGNOFF) sim benches/calibrate.toml calibrate --corner tt --out build/calibrate

# Channel benches at the two corners that cross the passives against the transistors
CROSSED_CORNERS := ss_rclow ff_rchigh
crossed: netlists rtl extracted model
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in trim im3; do \
		$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$${bench}_$$corner || status=1; \
	done; done; exit $$status

# DATASHEET
# The bench runs outside CI, at tt on the extracted L2 core. The plots read its folder and a
# sign-off run's, and name the given commit in every title.
SIGNOFF_RUN   := build/signoff/etalif/spec
DATASHEET_RUN := build/datasheet/spec/datasheet/tt
RUN_COMMIT     = $(shell git rev-parse --short HEAD)

datasheet: netlists extracted model
	$(SIGNOFF) sim benches/datasheet.toml datasheet --corner tt --out build/datasheet

plots:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --datasheet $(DATASHEET_RUN) --commit $(RUN_COMMIT)

pytest: deps netlists rtl
	$(PYTHON) -m pytest -q

# EVERY CONFIGURATION IN SIGNOFF/
# The configurations run side by side, because the channel's last long runs leave most cores idle.
# Each one's output is kept and printed whole once all have ended, so no two verdicts interleave.
signoff: netlists rtl layout extracted model
	@mkdir -p build/signoff; status=0; \
	for config in $(CONFIGS); do \
		( $(SIGNOFF) run $$config -j $(JOBS) >build/signoff/$$(basename $$config .toml).out 2>&1; \
		  echo $$? >build/signoff/$$(basename $$config .toml).status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cat build/signoff/$$name.out; \
		[ "$$(cat build/signoff/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
