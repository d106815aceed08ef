# chop_seq through the stock OpenROAD flow into build/flow, and its gate netlist as SPICE
.PHONY: flow gate-spice

flow: venv
	bash flow/run.sh
	$(PYTHON) flow/gate_spice.py --out build/flow/hoyden_gap.spice

# the committed copy in cells/, which sign-off compares with the one just built
gate-spice: flow
	cp build/flow/hoyden_gap.spice cells/hoyden_gap.spice
