PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
JOBS ?= 8

# runs outside signoff take lcvco as its drawn block's extraction, as mobiq's sign-off does; CELLS=
# analog/cells.spice takes the schematic
CELLS ?= analog/cells_drawn.spice
DRAWN = MOBIQ_CELLS=$(abspath $(CELLS))

.PHONY: setup loop test unit signoff drawn layout layout-plot lvs-klayout behavioural swap cm-sweep sizing tuning plots logic flow flow-plot plant-cases model loop-gain model-r1 model-r4 quadrature quadrature-spread paths retime buffer-match crossings pump clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

loop: setup drawn
	$(DRAWN) $(PYTHON) -m bench.loop --corner $(CORNER)
	$(DRAWN) $(PYTHON) -m bench.plots lock build/loop/$(CORNER) --output build/loop/$(CORNER)/lock.png --run "make loop at $(CORNER)"

test: unit lvs-klayout signoff
	$(MAKE) quadrature-spread

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/behavioural/loop_behavioural.spice > loop_behavioural.log
	$(PYTHON) -m bench.behavioural.settle build/behavioural/loop_behavioural.txt

swap:
	$(PYTHON) -m bench.behavioural.swap --corner $(CORNER) --edge 150 --stop 0.8e-6

cm-sweep:
	$(PYTHON) sizing/cm_sweep.py --corner $(CORNER)

sizing:
	$(PYTHON) sizing/gmid.py --corner $(CORNER)

tuning: drawn
	for corner in tt ss ff; do $(DRAWN) $(PYTHON) -m bench.tuning --corner $$corner || exit 1; done

# the lock and phase-noise plots are drawn from a sign-off run's folders (README, "Plots")
plots: tuning
	$(PYTHON) -m bench.plots tuning build/tuning/tuning_tt.txt build/tuning/tuning_ss.txt build/tuning/tuning_ff.txt \
		--output doc/tuning.png --run "make tuning"

logic: setup
	$(PYTHON) -m bench.logic

# the stock OpenROAD flow on mobiq_ctrl, run under build/flow
flow:
	$(PYTHON) -m flow.bench

flow-plot: flow
	$(PYTHON_EXE) flow/plot.py build/flow/results/ihp-sg13g2/mobiq_ctrl/base/6_final.gds doc/flow_routed.png

plant-cases: drawn
	$(DRAWN) $(PYTHON) -m bench.cases

model: drawn
	$(DRAWN) $(PYTHON) -m bench.model --corner $(CORNER)

loop-gain: drawn
	$(DRAWN) $(PYTHON) -m bench.loop_gain --corner $(CORNER)

model-r1: drawn
	mkdir -p build/model_drift
	-$(DRAWN) $(PYTHON) -m bench.model_drift --corner $(CORNER) --trim-temp -40 --hold-temp 105 > build/model_drift/r1_$(CORNER)_trim_cold_hold_hot.txt 2>&1
	-$(DRAWN) $(PYTHON) -m bench.model_drift --corner $(CORNER) --trim-temp 105 --hold-temp -40 > build/model_drift/r1_$(CORNER)_trim_hot_hold_cold.txt 2>&1
	cat build/model_drift/r1_$(CORNER)_*.txt

model-r4: drawn
	mkdir -p build/model_drift
	-$(DRAWN) $(PYTHON) -m bench.model_drift --corner $(CORNER) --trim-temp 27 --hold-temp -40 > build/model_drift/r4_$(CORNER)_hold_cold.txt 2>&1
	-$(DRAWN) $(PYTHON) -m bench.model_drift --corner $(CORNER) --trim-temp 27 --hold-temp 105 > build/model_drift/r4_$(CORNER)_hold_hot.txt 2>&1
	cat build/model_drift/r4_$(CORNER)_*.txt

quadrature:
	signoff sim signoff/mobiq.toml div2 --corner tt --samples 10 -j 2

# the spread of each configuration's quadrature spacings over its mismatch samples, read from the
# folders of the last sign-off
quadrature-spread:
	for config in mobiq lcvco; do $(PYTHON) -m bench.quadrature_spread build/signoff/$$config/report.json || exit 1; done

paths: drawn
	$(DRAWN) SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m bench.paths

retime:
	for corner in tt ss ff; do SIGNOFF_CORNER=$$corner $(PYTHON) -m bench.tspc16 || exit 1; done

buffer-match:
	$(PYTHON) sizing/div_match.py --corner $(CORNER)

crossings:
	$(PYTHON) -m bench.crossings bias pump cmfb tspc16 vco --jobs $(JOBS)

pump: setup drawn
	$(DRAWN) $(PYTHON) -m bench.pump --corner $(CORNER)

LCVCO_CELLS = analog/vco_core.spice analog/varactor.spice analog/cap_bank.spice analog/replica.spice \
	analog/cm_sense.spice analog/div2.spice analog/lcvco.spice
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# the drawn block's folded extraction, made once for the runs that simulate it
drawn:
	test -f build/layout/lcvco_extracted.spice || $(MAKE) layout

layout:
	$(PYTHON) layout/lcvco.py --out build/layout/lcvco.gds --flat build/layout/lcvco_flat.gds
	signoff extract signoff/lcvco.toml -D extracted= lcvco
	$(PYTHON) layout/fingers.py build/extracted/lcvco.spice build/layout/lcvco_extracted.spice

layout-plot:
	$(PYTHON) layout/lcvco.py --out build/layout/lcvco.gds --png doc/lcvco_layout.png

# the kit's KLayout deck reads CDL, so the schematic's kit subcircuits become M, C and R devices
lvs-klayout: layout
	grep -hv '^\.include' $(LCVCO_CELLS) | sed -e 's/ *\$$ .*//' -e '/sg13_lv_[np]mos/s/^X/M/' \
		-e '/cap_cmim/s/^X/C/' -e '/rppd/s/^X/R/' > build/layout/lcvco.cdl
	rm -rf build/layout/klayout_lvs
	$(PYTHON) $(KIT_LVS) --layout=build/layout/lcvco_flat.gds --netlist=build/layout/lcvco.cdl --topcell=lcvco \
		--run_mode=deep --run_dir=build/layout/klayout_lvs > build/layout/klayout_lvs.log 2>&1
	grep -E 'Status|Outcome' build/layout/klayout_lvs.log
	grep -q 'Outcome.*PASS (netlists match)' build/layout/klayout_lvs.log

clean:
	rm -rf build
