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

.PHONY: all netlists rtl typ corners crossings trim model test signoff clean logic-bench flow layout pex post datasheet requirements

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
# Each drawn block has its own Magic script and sign-off configuration; the macro's configuration
# names the extractions that its benches simulate. Magic writes no EXTBlock over rppd, so
# tools/extblock.py adds it to the GDS of every block that holds one.
DRAWN        := tl_core gm bias integ_caps tia
WITH_RPPD    := gm bias tia
PLAIN        := $(filter-out $(WITH_RPPD),$(DRAWN))

layout: $(DRAWN:%=build/layout/%.gds)

$(PLAIN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/block.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

$(WITH_RPPD:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/block.tcl tools/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	$(PYTHON) tools/extblock.py $@

# The macro's benches simulate each extraction without its tied-off dummies and with parallel units
# merged, which only cost run time.
pex: layout netlists $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds build/spice/%.spice tools/drop_shorted.py
	signoff extract signoff/$*.toml
	$(PYTHON) tools/drop_shorted.py build/extracted/$*.spice $@

post: pex all
	for corner in $(CORNERS); do \
		signoff sim $(CORE) core_dc --corner $$corner || exit 1; \
	done
	signoff sim $(CONFIG) dcgrid --corner tt
	signoff sim $(CONFIG) chop --corner tt --samples 0

doc/%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@
