# ----------------------------------------------------------------------------
# Makefile   Netlists, benches, tests and sign-off
# ----------------------------------------------------------------------------
# Benches run through `signoff sim`, which supplies the corner's models and the leaf netlists exactly
# as the sign-off run does.
CORNER   ?= tt
PDKLIB   := $(PDK_ROOT)/sky130A/libs.tech/combined
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/cusp_fabric.toml
# every schematic present; signoff fails on a listed cell whose netlist is missing
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(wildcard xschem/*.sch))
PYTHON   ?= python3

.PHONY: all netlist layout pex vco divider pump spe spe_ends vimon holdover lpf blocks loop model logic flow crossings test signoff models clean
all: netlist

# ---- leaf netlists from the xschem schematics (a failed or empty netlist stops the build)
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -l build/netlist/$*.xlog -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 \
	  || (cat build/netlist/$*.log build/netlist/$*.xlog; false)
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt $*"; false)
	@! grep -n 'not found' build/netlist/$*.log

# ---- drawn blocks: each layout/CELL.tcl, run by Magic in batch, writes build/layout/CELL.gds, .mag
# and .lef; a script that stops or leaves a DRC violation fails the build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || true
	@grep -q '^layout $*: Magic DRC 0$$' build/layout/$*.log && [ -s $@ ] || (tail -40 build/layout/$*.log; false)

# ---- extracted netlists of the drawn blocks that the benches simulate: Magic's extraction through each
# block's analog configuration (it matches the layout to the schematic first), with the fingers of each
# array merged back into one transistor a schematic device (mult = m = N)
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
PEX   := $(patsubst %,build/pex/%.spice,$(DRAWN))
pex: $(PEX)
build/pex/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml layout/merge.py
	signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || (cat build/layout/$*.extract.log; false)
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# ---- kit standard cells that drive the benches' reference, extracted from the kit's layout with their
# junction areas and wiring
KITCELLS := build/pex/kit/sky130_fd_sc_hd__clkbuf_16.spice
pex: $(KITCELLS)
build/pex/kit/%.spice: benches/kit_cell.tcl
	@mkdir -p build/pex/kit
	@rm -f $@
	CELL=$* OUT=build/pex/kit magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/pex/kit/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q ' ad=' $@ || (tail -20 build/pex/kit/$*.log; false)

# ---- models for hand-run unit decks (benches/unit/*.sp include build/models_$(CORNER).spice):
# the corner's device parameters with its resistor and capacitor corner (ss: high, ff: low, tt: nominal),
# the same files that the sign-off run's corners select; the deck sets the supply and temperature.
RC_tt := nom
RC_ss := high
RC_ff := low
VDD_tt := 1.8
VDD_ss := 1.71
VDD_ff := 1.89
TEMP_tt := 25
TEMP_ss := 125
TEMP_ff := -40
models: build/models_$(CORNER).spice
build/models_%.spice: Makefile
	@mkdir -p build
	@rc=$(RC_$*); rcx=$$( [ $$rc = nom ] && echo typical || echo $$rc ); \
	{ echo "* $* models for hand-run unit decks (written by make models): fet $*, res and cap $$rc"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in parameters_fet_$*.spice parameters_res_$$rc.spice parameters_cap_$$rc.spice models_global.spice \
	           models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice; do \
	    echo ".include $(PDKLIB)/continuous/$$f"; done; \
	  echo ".include $(PDKLIB)/corners/$*.spice"; \
	  echo ".include $(PDKLIB)/corners/$*/specialized_cells.spice"; \
	  echo ".include $(PDKLIB)/rescap/res_$${rcx}__cap_$${rcx}.spice"; \
	  echo ".include $(PDKLIB)/rescap/res_$${rcx}__cap_$${rcx}__lin.spice"; \
	  echo "* the deck sets its own supply and temperature: $* is vdd $(VDD_$*) V, $(TEMP_$*) C"; } > $@

# ---- benches (names are the limits file's)
vco divider spe spe_ends vimon holdover lpf blocks loop: netlist layout pex
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# skew, charge per cycle and spur from the pump bench; static phase error from the spe bench
pump: netlist layout pex
	signoff sim $(CONFIG) pump spe --corner $(CORNER)

# the fit of every block and the model against the settling run
model: netlist layout pex
	signoff sim $(CONFIG) blocks loop --corner $(CORNER)

# the logic's cocotb cases and reset test (no corner)
logic:
	signoff sim $(CONFIG) logic

# the logic through the stock OpenROAD flow into build/flow, then each corner's slack (no corner).
# The flow's own `make lvs` fails as installed, so it is not run.
flow:
	signoff sim $(CONFIG) flow

# ---- crossings, outside CI: each block's shortest bench at the corners' crossings
CROSS_CONFIG  := crossings/cusp_crossings.toml
CROSS_BENCHES := vco divider pump vimon
crossings: netlist layout pex
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner ss --at temp=-40 --out build/crossings/ss_cold
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner ff --at temp=125 --at vdd=1.71 --out build/crossings/ff_hot_low
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner tt_rc_high --out build/crossings/tt_rc_high
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner tt_rc_low --out build/crossings/tt_rc_low

# ---- tests of the project's own measurement and model code
test:
	$(PYTHON) -m pytest -q tests

# ---- the whole sign-off run (CI): at most four bench runs at once, as .ci/run
JOBS     ?= $(shell n=$$(nproc); [ $$n -lt 4 ] && echo $$n || echo 4)
signoff: netlist layout pex
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
