PYTHON ?= python3
CORNER ?= tt
JOBS ?= 8

.PHONY: setup loop test unit signoff behavioural swap cm-sweep sizing tuning plots logic plant-cases clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

loop: setup
	$(PYTHON) -m bench.loop --corner $(CORNER)
	$(PYTHON) -m bench.plots lock build/loop/$(CORNER) --output build/loop/$(CORNER)/lock.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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
	$(PYTHON) bench/cm_sweep.py --corner $(CORNER)

sizing:
	$(PYTHON) sizing/gmid.py --corner $(CORNER)

tuning:
	$(PYTHON) -m bench.tuning

plots: tuning
	$(PYTHON) -m bench.plots tuning build/tuning/tuning_tt.txt
	$(PYTHON) -m bench.plots lock build/loop/tt

logic: setup
	$(PYTHON) -m bench.logic

plant-cases:
	$(PYTHON) -m bench.cases

clean:
	rm -rf build
