# chop_seq through the stock OpenROAD flow into build/flow, and its netlist for the ngspice run
.PHONY: flow gate-spice cosim

flow: venv
	bash flow/run.sh
	$(PYTHON) flow/gate_spice.py --out build/flow/hoyden_gap.spice --verilog build/flow/chop_seq_inner.v

# the committed copies in cells/, which sign-off compares with the ones just built
gate-spice: flow
	cp build/flow/hoyden_gap.spice cells/hoyden_gap.spice
	cp build/flow/chop_seq_inner.v cells/chop_seq_inner.v

# chop_seq's logic for d_cosim, compiled from the committed netlist
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM := build/cosim/chop_seq_inner.vvp

cosim: $(COSIM)

$(COSIM): cells/chop_seq_inner.v
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL "-DUNIT_DELAY=#1" -s chop_seq_inner -o $@ $< $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

# every target that runs a bench on hoyden_gap
typ signoff datasheet model design-bench-cpu build/datasheet/startup.run: $(COSIM)
