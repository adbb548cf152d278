CELLS      := gm tl_core tia chopper phase_gen bias lpf sampler integ_ota level_driver nonoverlap nonoverlap_hold integ_caps
CONFIG     := signoff/ishkar_watt.toml
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/spice/%.spice)
PYTHON     ?= python3
CORNERS    := tt slow_cold fast_hot
CROSSINGS  := ss_hot ff_cold_low ff_hot_low ss_passive_bcs ff_passive_wcs
CROSS_BENCHES := gm_loop core_dc tia_loop tia_step bias_loop bias_trim bias_start phase_gen lpf_chop step
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE       := signoff/tl_core.toml
RUN        ?= build/signoff/ishkar_watt
CORNER     ?= tt

.PHONY: all netlists rtl typ corners crossings trim model test signoff clean logic-bench flow layout pex pex-gm post datasheet requirements

all: netlists rtl

# NETLISTS
# xschem needs a writable $(HOME)/.xschem, and undo in memory so that parallel runs do not collide.
netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
		-o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# LOGIC
# The whole-macro benches run the sequencer as its synthesised gates in XSPICE.
rtl: build/spice/chop_seq_logic.spice

build/rtl/chop_seq.json: rtl/chop_seq.sv
	@mkdir -p build/rtl
	yosys -q -p "read_verilog -sv $<; synth -top chop_seq -flatten; dffunmap; \
		abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX; opt_clean; write_json $@"

build/spice/chop_seq_logic.spice: build/rtl/chop_seq.json tools/logic_netlist.py
	@mkdir -p build/spice
	$(PYTHON) tools/logic_netlist.py $< $@

benches/include/dcgrid_stimulus.spice: tools/dcgrid_stimulus.py ishkar_watt/measure.py
	$(PYTHON) tools/dcgrid_stimulus.py

benches/include/integ_window_stimulus.spice: tools/integ_stimulus.py
	$(PYTHON) tools/integ_stimulus.py

# PYTHON PACKAGES
# Installed from requirements.txt only where one of them is missing, so a fresh machine needs no other step.
requirements:
	@$(PYTHON) -c "import pytest, numpy, matplotlib, PIL" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# DAILY WORK
# The whole-macro benches simulate the drawn core's extraction, so typ builds it first.
typ: all pex requirements
	signoff sim $(CONFIG) tones --corner tt

corners: all pex requirements
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) chop --corner $$corner --samples 0 || exit 1; \
		signoff sim $(CONFIG) trim --corner $$corner --samples 0 || exit 1; \
	done

# each block's shortest bench where process, temperature, supply and passives cross
crossings: all pex requirements
	for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $$corner --out build/crossings/$$corner \
			> build/crossings-$$corner.log 2>&1 || echo "$$corner: a bench failed, see build/crossings-$$corner.log"; \
	done

trim:
	@test -n "$(DUT)" || { echo "usage: make trim DUT=meas.csv"; exit 2; }
	$(PYTHON) -m ishkar_watt.trim $(DUT)

# DATASHEET
# LABEL names the run in the datasheet and its plots, for example "the CI run of commit abc1234".
datasheet:
	@test -n "$(LABEL)" || { echo 'usage: make datasheet LABEL="the run'"'"'s name" [RUN=build/signoff/ishkar_watt]'; exit 2; }
	$(PYTHON) tools/datasheet.py $(RUN) "$(LABEL)" --blocks $(dir $(patsubst %/,%,$(RUN)))

# fitted parameters and model figures at one corner; the run folder keeps the CSVs for the datasheet
model: all pex requirements
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
	@column -s, -t build/model/spec/model/$(CORNER)/model_parameters.csv

test: all requirements
	$(PYTHON) -m pytest -q tests

signoff: all pex requirements
	signoff run $(CONFIG)

clean:
	rm -rf build spec

logic-bench: build/rtl/chop_seq_tb.vvp
	vvp -n build/rtl/chop_seq_tb.vvp | grep -E '^(checks|mismatches|reset_unknowns) = '

build/rtl/chop_seq_tb.vvp: rtl/chop_seq.sv tests/rtl/chop_seq_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s chop_seq_tb $^

# The sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners
flow:
	flow/run.sh

# LAYOUT
# The drawn core: Magic draws it, signoff extracts and matches it, and the core's benches rerun on it.
layout: build/layout/tl_core.gds

build/layout/tl_core.gds: layout/tl_core.tcl layout/block.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# The macro's benches simulate the extraction without its tied-off dummies, which only cost run time.
pex: layout netlists
	signoff extract $(CORE)
	$(PYTHON) tools/drop_shorted.py build/extracted/tl_core.spice build/pex/tl_core.spice

post: pex all
	for corner in $(CORNERS); do \
		signoff sim $(CORE) core_dc --corner $$corner || exit 1; \
	done
	signoff sim $(CONFIG) dcgrid --corner tt
	signoff sim $(CONFIG) chop --corner tt --samples 0

doc/tl_core.png: build/layout/tl_core.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# LAYOUT OF THE TRANSCONDUCTOR
# Magic writes no EXTBlock over rppd, so tools/extblock.py adds it to the GDS.
layout: build/layout/gm.gds

build/layout/gm.gds: layout/gm.tcl layout/block.tcl tools/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	$(PYTHON) tools/extblock.py $@

pex: pex-gm

pex-gm: build/layout/gm.gds build/spice/gm.spice
	signoff extract signoff/gm.toml
	$(PYTHON) tools/drop_shorted.py build/extracted/gm.spice build/pex/gm.spice

doc/gm.png: build/layout/gm.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# BIAS LAYOUT
layout: build/layout/bias.gds

build/layout/bias.gds: layout/bias.tcl layout/block.tcl tools/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	$(PYTHON) tools/extblock.py $@

pex: build/pex/bias.spice

build/pex/bias.spice: build/layout/bias.gds build/spice/bias.spice tools/drop_shorted.py
	signoff extract signoff/bias.toml
	$(PYTHON) tools/drop_shorted.py build/extracted/bias.spice $@

doc/bias.png: build/layout/bias.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# INTEGRATOR CAPACITOR ARRAY
layout: build/layout/integ_caps.gds

build/layout/integ_caps.gds: layout/integ_caps.tcl layout/block.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

pex: build/pex/integ_caps.spice

build/pex/integ_caps.spice: build/layout/integ_caps.gds build/spice/integ_caps.spice tools/drop_shorted.py
	signoff extract signoff/integ_caps.toml
	$(PYTHON) tools/drop_shorted.py build/extracted/integ_caps.spice $@

doc/integ_caps.png: build/layout/integ_caps.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# TIA LAYOUT
layout: build/layout/tia.gds

build/layout/tia.gds: layout/tia.tcl layout/block.tcl tools/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	$(PYTHON) tools/extblock.py $@

pex: build/pex/tia.spice

build/pex/tia.spice: build/layout/tia.gds build/spice/tia.spice tools/drop_shorted.py
	signoff extract signoff/tia.toml
	$(PYTHON) tools/drop_shorted.py build/extracted/tia.spice $@

doc/tia.png: build/layout/tia.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@
