PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
BUILD := build

# KIT
ifeq ($(wildcard $(KIT)/libs.tech/ngspice/models),)
ifneq ($(filter-out clean test,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is $(PDK_ROOT), but $(KIT)/libs.tech/ngspice/models does not exist. Set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
endif

LEAVES := gb_bias gb_driver gb_main gb_s1 gb_s2 gb_trap gb_swdrv
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

XSCHEM := HOME=$(CURDIR)/$(BUILD)/home PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x \
	--rcfile $(CURDIR)/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(KIT)/libs.ref/sg13g2_stdcell
CELL_MODELS := $(CELLS)/verilog/sg13g2_udp.v $(CELLS)/verilog/sg13g2_stdcell.v
RTL := rtl/gb_ctrl.sv

.PHONY: all netlists rtl layout logic flow test datasheet schematics model-curves crossings clean

all: netlists rtl layout

# LEAF CELLS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	$(XSCHEM) -o $(CURDIR)/$(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# DRAWN CORE
# Magic leaves EXTBlock out over the rppd bodies, so it is added to the GDS afterwards.
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/gb_core.gds $(BUILD)/layout/gb_core_merged.spice

$(BUILD)/layout/gb_core.gds: $(wildcard layout/*.tcl) scripts/gds_extblock.py
	@mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/gb_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }
	$(PYTHON) scripts/gds_extblock.py $@

# Magic's own extraction, capacitance only, with the fingers of each device merged.
$(BUILD)/layout/gb_core_merged.spice: $(BUILD)/layout/gb_core.gds scripts/extract_merged.tcl scripts/merged_netlist.py spice/gb_core.spice
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/scripts/extract_merged.tcl > extract.log 2>&1 || { cat extract.log; exit 1; }
	$(PYTHON) scripts/merged_netlist.py $(BUILD)/layout/gb_core_merged.raw.spice spice/gb_core.spice $@

# CONTROLLER
# The RTL runs in ngspice through d_cosim; its kit-cell netlist runs at transistor level.
rtl: $(BUILD)/rtl/gb_ctrl_rtl.spice $(BUILD)/rtl/gb_ctrl_cells.spice

$(BUILD)/rtl/gb_ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s gb_ctrl -o $@ $(RTL) $(CELL_MODELS) 2> $(BUILD)/rtl/iverilog.log || { cat $(BUILD)/rtl/iverilog.log; exit 1; }

$(BUILD)/rtl/gb_ctrl_rtl.spice: spice/gb_ctrl_rtl.spice.in $(BUILD)/rtl/gb_ctrl.vvp
	sed 's|@VVP@|$(CURDIR)/$(BUILD)/rtl/gb_ctrl.vvp|' $< > $@

# Yosys does not expand PDK_ROOT, so the Liberty is linked into the build folder.
$(BUILD)/rtl/gb_ctrl_cells.json: $(RTL) scripts/synth_ctrl.ys
	@mkdir -p $(BUILD)/rtl
	ln -sf $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/rtl/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth_ctrl.log -s scripts/synth_ctrl.ys

$(BUILD)/rtl/gb_ctrl_cells.spice: $(BUILD)/rtl/gb_ctrl_cells.json scripts/ctrl_cells.py
	$(PYTHON) scripts/ctrl_cells.py $< $(CELLS)/spice/sg13g2_stdcell.spice $@

$(BUILD)/rtl/gb_ctrl_tb.vvp: tb/gb_ctrl_tb.sv $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s gb_ctrl_tb -o $@ tb/gb_ctrl_tb.sv $(RTL) $(CELL_MODELS) 2> $(BUILD)/rtl/iverilog_tb.log || { cat $(BUILD)/rtl/iverilog_tb.log; exit 1; }

logic: $(BUILD)/rtl/gb_ctrl_tb.vvp
	vvp -n $<

# The kit's stock OpenROAD flow, in build/flow, with timing at the slow and fast corners.
flow:
	$(PYTHON) scripts/flow/run.py

test:
	$(PYTHON) -m pytest -q tests

# PICTURES
# Drawn by xschem under Xvfb (Debian's xvfb), so they stay out of all and CI.
schematics: doc/gb_main_schematic.png doc/gb_driver_schematic.png

doc/%_schematic.png: xschem/%.sch scripts/schematic_png.sh
	scripts/schematic_png.sh $* $@

# DATASHEET
# Written from a finished `signoff run signoff/gurneyband.toml`; RUN names that run in the text.
RUN ?= the signoff run in build/signoff/gurneyband
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(BUILD)/signoff/gurneyband --label "$(RUN)"

clean:
	rm -rf $(BUILD)

# MODEL CURVES
# AM-AM and AM-PM of the model and the extracted chain in both states at every corner, about
# 70 CPU minutes, 40 with two corners at once, so it stays out of all, test and CI. The doc
# step runs even when a corner failed, so the failure is recorded.
model-curves: all
	$(PYTHON) scripts/model_curves.py run; status=$$?; $(PYTHON) scripts/model_curves.py doc && exit $$status

# CROSSING CORNERS
# About 50 CPU minutes, 25 minutes with two simulations at once, so it stays out of all,
# test and CI.
crossings: all
	$(PYTHON) scripts/crossings.py

