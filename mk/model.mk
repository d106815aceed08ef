# make model: the model bench at the three CI corners, then the mismatch-yield record
MODEL_OUT := build/model
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_BENCH := signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(MODEL_OUT)/bench
MODEL_MISMATCH := signoff sim model/mismatch.toml model_mismatch --corner tt --samples 30 --seed 7 --schematic \
	-j 2 --out $(MODEL_OUT)/mismatch
MODEL_DRAWS ?= 10000
MODEL_SEED ?= 1

.PHONY: model

# signoff sim exits non-zero when a row it runs is missed or not measured, so each record step
# checks its own inputs and fails where one is missing
model: venv
	mkdir -p $(MODEL_OUT)
	$(MODEL_BENCH) > $(MODEL_OUT)/bench.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/bench.log"
	$(PYTHON) -m measure.model corners --dir $(MODEL_OUT)/bench --corners $(MODEL_CORNERS) \
		--out design/results/model.txt --command "$(MODEL_BENCH)"
	$(MODEL_MISMATCH) > $(MODEL_OUT)/mismatch.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/mismatch.log"
	$(PYTHON) -m measure.model yield --params $(MODEL_OUT)/bench/spec/model/tt/model/model.params \
		--mismatch $(MODEL_OUT)/mismatch --draws $(MODEL_DRAWS) --seed $(MODEL_SEED) --work $(MODEL_OUT)/yield \
		--out design/results/model_yield.txt --command "make model" --mismatch-command "$(MODEL_MISMATCH)"
	cat design/results/model.txt design/results/model_yield.txt
