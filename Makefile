# hoyden-gap build and check targets

VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/bandgap.toml

.PHONY: venv typ check test signoff layout core corners mc design-runs design-delay-cell design-amp design-clkgen \
	design-mirror-offset design-headroom design-sigma design-psrr-paths design-tran-wide-split design-startup-held design-startup-phases design-chop-gaps design-bench-cpu design-duty design-crossings design-ripple-mismatch design-filter design-plant-ripple design-gap-step \
	design-interface clean

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Vref, supply current and start-up at typical, from the schematic
typ: venv layout
	signoff sim $(CONFIG) tran --corner tt --samples 0 | tee build/typ.tran.log
	signoff sim $(CONFIG) startup --corner tt --samples 0 | tee build/typ.startup.log
	$(PYTHON) -m measure.report typ build/typ.tran.log build/typ.startup.log

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# the flow and the gate netlist are built before sign-off, which reads their reports
check: test layout flow signoff

# drawn core: Magic over the kit's device generators, GDS into build/layout
LAYOUTS := bgr_bjt bgr_res bgr_amp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# the drawn core: layouts, their own sign-off (DRC, LVS, PEX, one row each), then the
# reference's op, drift and tran at tt on the extraction
core: venv layout
	@set -e; for cell in $(LAYOUTS); do echo "== signoff run signoff/$$cell.toml"; signoff run signoff/$$cell.toml; done
	signoff sim $(CONFIG) op drift tran --corner tt --samples 0 --out build/core | tee build/core.log
	$(PYTHON) -m measure.report core build/core.log

# every crossing of process, supply and temperature, and fixed-seed mismatch at tt
SEED ?= 7
SAMPLES ?= 100
JOBS ?= 6

corners: venv
	$(PYTHON) design/corners.py --jobs $(JOBS)

mc: venv
	$(PYTHON) design/mc.py --seed $(SEED) --samples $(SAMPLES) --jobs $(JOBS)

# design runs outside sign-off, recorded in design/results
design-delay-cell:
	bash design/run_delay_cell.sh

design-amp:
	bash design/run_amp.sh

design-clkgen:
	bash design/run_clkgen.sh

design-mirror-offset:
	bash design/mirror_offset.sh

design-headroom:
	bash design/headroom.sh

design-sigma: venv
	$(PYTHON) design/sigma_contributions.py --jobs $(JOBS)

design-psrr-paths:
	bash design/psrr_paths.sh

design-tran-wide-split: venv
	bash design/tran_wide_split.sh

design-startup-held:
	bash design/startup_held.sh

design-startup-phases:
	bash design/startup_phases.sh

design-chop-gaps:
	bash design/chop_gaps.sh

design-bench-cpu:
	bash design/bench_cpu.sh

design-duty: venv
	bash design/duty.sh

design-crossings: venv
	bash design/crossing_runs.sh

design-ripple-mismatch: venv
	bash design/ripple_mismatch.sh

design-filter: venv
	bash design/filter_ac.sh

design-plant-ripple: venv
	$(PYTHON) design/plant_ripple.py

design-gap-step: venv layout
	bash design/gap_step.sh

design-interface: venv
	bash design/interface.sh

design-runs: design-delay-cell design-amp design-clkgen design-mirror-offset design-headroom design-sigma design-psrr-paths design-tran-wide-split \
	design-startup-held design-startup-phases design-chop-gaps design-bench-cpu design-duty design-crossings design-ripple-mismatch design-filter design-plant-ripple design-gap-step \
	design-interface

clean:
	rm -rf build

# the chop sequencer's flow, the model and the datasheet
include $(wildcard mk/*.mk)
