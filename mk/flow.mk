# chop_seq through the stock OpenROAD flow into build/flow, and its gate netlist as SPICE
.PHONY: flow gate-spice

flow: venv
	bash flow/run.sh
	$(PYTHON) flow/gate_spice.py --out build/flow/hoyden_gap.spice --cells-out build/flow/hoyden_gap_cells.toml

# the committed copies in cells/, which sign-off compares with the ones just built
gate-spice: flow
	cp build/flow/hoyden_gap.spice cells/hoyden_gap.spice
	cp build/flow/hoyden_gap_cells.toml cells/hoyden_gap_cells.toml
