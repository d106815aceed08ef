# make model: the model bench at the three CI corners, then the mismatch, duty and drift records.
# model-duty and model-yield read the runs that model-bench and model-samples leave in MODEL_OUT.
# model-duty compares on the schematic, as its tran runs are, so its model parameters come from
# the bench on the schematic too.
MODEL_OUT := build/model
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_BENCH := signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(MODEL_OUT)/bench
MODEL_MISMATCH := signoff sim model/mismatch.toml model_mismatch --corner tt --samples 30 --seed 7 --schematic \
	-j 2 --out $(MODEL_OUT)/mismatch
MODEL_DRIFT := signoff sim $(CONFIG) drift --corner tt --samples 30 --seed 7 --schematic -j 2 --out $(MODEL_OUT)/drift
MODEL_TRAN := signoff sim $(CONFIG) tran --corner tt --samples 0 --schematic --out $(MODEL_OUT)/tran
MODEL_SCHEMATIC := signoff sim $(CONFIG) model --corner tt --samples 0 --schematic --out $(MODEL_OUT)/schematic
MODEL_PLANTED := signoff sim $(CONFIG) tran --corner tt --samples 0 --schematic -D cells=$(MODEL_OUT)/plant \
	--out $(MODEL_OUT)/planted
MODEL_PARAMS := $(MODEL_OUT)/bench/spec/model/tt/model/model.params
MODEL_DRAWS ?= 10000
MODEL_SEED ?= 1

.PHONY: model model-bench model-samples model-duty model-yield

model: model-bench model-samples model-duty model-yield
	cat design/results/model.txt design/results/model_duty.txt design/results/model_yield.txt

# signoff sim exits non-zero when a row it runs is missed or not measured, so each record step
# checks its own inputs and fails where one is missing
model-bench: venv
	mkdir -p $(MODEL_OUT)
	$(MODEL_BENCH) > $(MODEL_OUT)/bench.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/bench.log"
	$(PYTHON) -m measure.model corners --dir $(MODEL_OUT)/bench --corners $(MODEL_CORNERS) \
		--out design/results/model.txt --command "$(MODEL_BENCH)"

model-samples: venv
	mkdir -p $(MODEL_OUT)
	$(MODEL_MISMATCH) > $(MODEL_OUT)/mismatch.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/mismatch.log"

model-duty: venv
	$(PYTHON) -m measure.model plant --cells cells --out $(MODEL_OUT)/plant
	$(MODEL_SCHEMATIC) > $(MODEL_OUT)/schematic.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/schematic.log"
	$(MODEL_PLANTED) > $(MODEL_OUT)/planted.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/planted.log"
	$(MODEL_TRAN) > $(MODEL_OUT)/tran.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/tran.log"
	$(PYTHON) -m measure.model duty --params $(MODEL_OUT)/schematic/spec/model/tt/model/model.params \
		--mismatch $(MODEL_OUT)/mismatch \
		--tran $(MODEL_OUT)/tran --planted $(MODEL_OUT)/planted --jobs 2 --work $(MODEL_OUT)/duty \
		--out design/results/model_duty.txt --command "make model-duty" --run-command "$(MODEL_TRAN)" \
		--plant-command "$(MODEL_PLANTED)" --params-command "$(MODEL_SCHEMATIC)"

model-yield: venv
	$(MODEL_DRIFT) > $(MODEL_OUT)/drift.log 2>&1 || echo "make model: signoff sim exited with $$?; see $(MODEL_OUT)/drift.log"
	$(PYTHON) -m measure.model yield --params $(MODEL_PARAMS) --mismatch $(MODEL_OUT)/mismatch \
		--drift $(MODEL_OUT)/drift --draws $(MODEL_DRAWS) --seed $(MODEL_SEED) --work $(MODEL_OUT)/yield \
		--out design/results/model_yield.txt --command "make model-yield" --mismatch-command "$(MODEL_MISMATCH)" \
		--run-command "$(MODEL_DRIFT)"
