override export PDK := ihp-sg13g2
PYTHON ?= python3
CELLS := pixel col_sink test_switch level_shifter divider trim_bank vco_bias vi_stage ring_core vco phase_latch eclipse
NETLISTS := $(CELLS:%=build/spice/%.spice)
LVS_NETLISTS := build/lvs/vco.spice
SIGNOFF := signoff/pamvcocolumn.toml
CONFIGS := $(SIGNOFF) signoff/divider.toml signoff/trim_bank.toml signoff/vi_stage.toml signoff/vco.toml

.PHONY: all deps netlist rtl stat logic flow model overrange plots column trim crossings test clean layout pictures
all: netlist rtl

netlist: $(NETLISTS) $(LVS_NETLISTS) build/spice/phase_latch_input.spice

# the ring's load in the block benches
build/spice/phase_latch_input.spice: build/spice/phase_latch.spice pamvcocolumn/latch_input.py
	$(PYTHON) -m pamvcocolumn.latch_input $< >$@

# xschem exits 1 without a netlist when HOME has no .xschem
build/spice/vco.spice build/lvs/vco.spice: xschem/vi_stage.sch xschem/ring_core.sch

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# drawn cells are compared with netlists that leave out the wire estimates
# marked lvs_ignore, which their extraction replaces
build/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_ignore 1' -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

clean:
	rm -rf build

# drawn cells, each in its own folder with the generated devices it uses
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := divider trim_bank vi_stage vco

layout: $(foreach cell,$(LAYOUTS),build/layout/$(cell)/$(cell).mag)

build/layout/divider/divider.mag: layout/divider.tcl layout/draw.tcl
build/layout/trim_bank/trim_bank.mag: layout/trim_bank.tcl layout/draw.tcl
build/layout/vi_stage/vi_stage.mag: layout/vi_stage.tcl layout/draw.tcl layout/marker.py
build/layout/ring_core/ring_core.mag: layout/ring_core.tcl layout/draw.tcl
build/layout/vco/vco.mag: layout/vco.tcl layout/draw.tcl build/layout/vi_stage/vi_stage.mag build/layout/ring_core/ring_core.mag

# magic exits 0 after a script error, so its log decides
build/layout/%.mag:
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/$(notdir $*).tcl </dev/null >$(notdir $*).log 2>&1
	@! grep -i '^error' $(@D)/$(notdir $*).log
	@test -f $@

# pictures of the drawn cells for the documents
pictures: $(LAYOUTS:%=doc/%_layout.png)

doc/divider_layout.png: build/layout/divider/divider.mag
doc/trim_bank_layout.png: build/layout/trim_bank/trim_bank.mag
doc/vi_stage_layout.png: build/layout/vi_stage/vi_stage.mag
doc/vco_layout.png: build/layout/vco/vco.mag

doc/%_layout.png: layout/snapshot.py layout/gds.tcl
	cd build/layout/$* && CELL=$* $(MAGIC) $(CURDIR)/layout/gds.tcl </dev/null >gds.log 2>&1
	$(PYTHON_EXE) layout/snapshot.py build/layout/$*/$*.gds $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# conversion control
RTL := rtl/clock_gate.sv rtl/phase_decoder.sv rtl/ring_counter.sv rtl/column_ctrl.sv

rtl: build/rtl/column_ctrl.vvp

build/rtl/column_ctrl.vvp: $(RTL) rtl/column_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s column_ctrl_cosim -o $@ $^

# the testbench and the reset test in Icarus, with the figures of bench logic
logic: $(RTL) verif/conversion_model.sv verif/tb_column_ctrl.sv verif/tb_column_ctrl_reset.sv
	@mkdir -p build/logic
	$(PYTHON) -m pamvcocolumn.logic build/logic >build/logic/figures.txt
	@cat build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt && grep -qx 'unknowns = 0' build/logic/figures.txt

# the model at the locked corners, outside CI
model: netlist rtl layout
	rm -rf build/model
	-signoff sim benches/model.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model >build/model.log 2>&1
	$(PYTHON) -m pamvcocolumn.model --collect build/model/spec/model doc/model.rst
	@cat doc/model.rst

# a whole-column row at 2000 times full scale, outside CI
overrange: netlist rtl layout
	rm -rf build/overrange
	-signoff sim benches/overrange.toml overrange --corner tt --samples 0 --out build/overrange >build/overrange.log 2>&1
	@grep -E '^overrange|error' build/overrange.log

# datasheet plots from a whole sign-off run and from make model
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[plots]'
	$(PYTHON) doc/plots.py build/signoff/pamvcocolumn/spec build/model/spec/model doc

# conversion control through the stock OpenROAD flow
flow:
	$(PYTHON) -m pamvcocolumn.flow

# abc hangs with a long TMPDIR
stat: $(RTL) flow/stat.tcl
	@mkdir -p build/stat
	TMPDIR=/tmp yosys -q -c flow/stat.tcl >build/stat/yosys.log
	@cat build/stat/column_ctrl.txt

# Debian's packages and the Python package with its test tools
deps:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch coreutils gawk >/dev/null
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'

# the whole column at typical: dark, mid-scale and near-full-scale pixels
column: netlist rtl layout
	signoff sim $(SIGNOFF) column --corner tt --at swing=0,0.25,0.475 --out build/column | grep -E 'swing|code|not a sign-off'

# production trim of the column through its test input at the locked corners, into doc/production_trim.rst;
# a corner that fails is recorded as failed
trim: netlist rtl layout
	-signoff sim benches/production_trim.toml production_trim --corner tt,ss_cold,ff_hot --samples 0 --out build/trim >build/trim.log 2>&1
	$(PYTHON) -m pamvcocolumn.trim --collect build/trim/spec/production_trim doc/production_trim.rst
	@cat doc/production_trim.rst

# each block's shortest bench at the crossings of the ranges, outside CI, into doc/crossings.rst
crossings: netlist rtl
	$(PYTHON) -m pamvcocolumn.crossings

# sign-off, the project's tests, and what is still open
test: netlist rtl layout stat
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m pytest -q || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
