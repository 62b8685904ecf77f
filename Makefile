PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LIBERTY_TYPICAL := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

CELLS := comparator phase_gen sr_latch bootstrap cdac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/sar_logic.spice

.PHONY: all setup netlists logic layout picture test signoff check logic-sim model model-long plots shifted-inputs threshold-step offset-corners crossings clean

all: netlists logic layout

netlists: $(NETLISTS)

logic: $(LOGIC)

# xschem exits 0 without a netlist when HOME has no .xschem folder, so the folder is made and the output checked
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "no netlist written for $*"; exit 1; }

# drawn cells, with the kit's PCells and standard cells
layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r $< -rd output=$@

picture: build/gds/comparator.gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/comparator_layout.png

cells/cdac.sch: cells/cdac_sch.py
	$(PYTHON) cells/cdac_sch.py

build/logic/sar_logic.json: rtl/sar_logic.sv synth/sar_logic.tcl
	@mkdir -p build/logic
	LIBERTY=$(LIBERTY_TYPICAL) yosys -q -l build/logic/yosys.log -c synth/sar_logic.tcl

$(LOGIC): build/logic/sar_logic.json synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< $(STDCELL_SPICE) $@

# sar_logic through OpenROAD to a routed layout and its timing, under build/flow; the bench logic_flow runs it too
.PHONY: flow
flow:
	sh flow/run.sh

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

test: setup all
	$(PYTHON) -m pytest -q

signoff: setup all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# the logic's testbenches in Icarus, as signoff runs them
logic-sim:
	$(PYTHON) measure/logic_sim.py

# longer runs outside CI, whose results are recorded in doc/design_review.rst
CORNER ?= tt

# the model at one corner with its block runs, without the transistor run
model: setup all
	signoff sim signoff/sar_adc.toml model_alone --corner $(CORNER) --out build/signoff/model

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --model $(MODEL_RUN) --offsets $(OFFSET_RUN)

model-long: setup all
	signoff sim signoff/sar_adc.toml model_long --corner $(CORNER) --out build/signoff/model_long

shifted-inputs: setup all
	signoff sim signoff/sar_adc.toml adc_codes --corner tt,ss_cold,ff_hot --at input_shift=-0.25,0.25 -j 6 \
		--out build/signoff/shifted_inputs

threshold-step: setup all
	signoff sim signoff/sar_adc.toml threshold_step --corner tt --at m1_threshold_shift=0.002 \
		--at input_shift=0.1,0.25,0.4,0.75 -j 4 --out build/signoff/threshold_step

# the offset row's 30 mismatch samples at the two extreme corners, two runs at a time
offset-corners: setup all
	signoff sim signoff/sar_adc.toml comparator_offset --corner ss_cold,ff_hot --samples 30 -j 2 \
		--out build/signoff/offset_corners

# shortest bench of each block at the crossings of the ranges, four runs at a time
CROSSING_CORNERS := tt_hot_low ss_hot_low ff_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := comparator_decision phase_gen_timing sr_latch_function bias_levels cdac_tracking bootstrap_soa

crossings: setup all
	@mkdir -p build/signoff/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "$$bench $$corner"; done; done | \
	xargs -P 4 -L 1 sh -c 'signoff sim corners/crossings.toml $$0 --corner $$1 \
		--out build/signoff/crossings/$$0.$$1 > build/signoff/crossings/$$0.$$1.log 2>&1 \
		|| echo "$$0 at $$1 failed"' | tee build/signoff/crossings/failures.txt
	@cat build/signoff/crossings/*/spec/table.md | grep -v '^| Row\|^|---' | sort > build/signoff/crossings/rows.md
	@cat build/signoff/crossings/rows.md
	@test ! -s build/signoff/crossings/failures.txt
	@! grep -q 'missed\|not measured' build/signoff/crossings/rows.md

clean:
	rm -rf build
