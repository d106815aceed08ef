# make datasheet: the curves' runs, the plots and the generated parts of doc/datasheet.md

.PHONY: datasheet

DATASHEET_OUT := build/datasheet
DATASHEET_CONFIG := doc/datasheet/datasheet.toml
DATASHEET_RUNS := drift supply tran startup noise follower
DATASHEET_INPUTS := $(wildcard cells/*.spice benches/* measure/*.py signoff/*.toml) \
	design/noise.sp doc/datasheet/follower.sp $(DATASHEET_CONFIG) $(LAYOUTS:%=build/layout/%.gds)

datasheet_args.drift := $(CONFIG) drift --corner tt,ss_cold,ff_hot
datasheet_args.supply := $(CONFIG) op --corner tt --at vdd=1.62,1.7,1.8,1.9,1.98
datasheet_args.tran := $(CONFIG) tran --corner tt
datasheet_args.startup := $(CONFIG) startup --corner tt
datasheet_args.noise := $(DATASHEET_CONFIG) noise --corner tt
datasheet_args.follower := $(DATASHEET_CONFIG) follower --corner ss_cold

# the tables are written even where a plot fails, and the target fails after both
datasheet: venv $(DATASHEET_RUNS:%=$(DATASHEET_OUT)/%.run) $(LAYOUTS:%=doc/layout_%.png)
	@status=0; \
	$(PYTHON) doc/datasheet/plots.py --runs $(DATASHEET_OUT) || status=1; \
	$(PYTHON) doc/datasheet/tables.py --runs $(DATASHEET_OUT) || status=1; \
	exit $$status

# A run is repeated only when its inputs change. Its exit status goes to NAME.json, and the
# plots and tables judge whether it left the data they need.
$(DATASHEET_OUT)/%.run: $(DATASHEET_INPUTS) | venv
	$(PYTHON) doc/datasheet/run.py --name $* --runs $(DATASHEET_OUT) -- \
		signoff sim $(datasheet_args.$*) --samples 0 -j 2 --out $(DATASHEET_OUT)/$*

# the layout plots are drawn only where they are missing
doc/layout_%.png: | build/layout/%.gds
	test -n "$(PYTHON_EXE)"
	$(PYTHON_EXE) doc/plot_layout.py $*
