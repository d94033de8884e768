# ibaqt: build, main job, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/ibaqt.toml
DRAWN := signoff/qtc_integrator.toml
PYTHON ?= python3
CORNER ?= typ

include logic/logic.mk

.PHONY: all deps func test unit signoff pending blocks lna-drive mismatch mismatch-step mismatch-benches crossings
.PHONY: supplies
.PHONY: overload-recovery tester-fit ladder-png timetable flow clean
.PHONY: model-runs model-rate model-temperature model-supply model-resolution plots

all: logic

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# main job: the func bench at typical, widths and read-back charges
func: logic layout
	$(SIGNOFF) sim $(CONFIG) func --corner $(CORNER)

# unit tests, the sequencer's directed test, then the whole sign-off run of both configurations
test: deps logic unit logic-test signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(DRAWN) || status=1; \
	$(MAKE) -s pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the sequencer through the kit's OpenROAD flow: routing markers and slack at slow and fast, in build/flow
flow:
	$(PYTHON) -B -m flow

# one bench at one corner while designing: make sim BENCH=psrr CORNER=slow
sim: logic layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches at one corner
BLOCK_BENCHES := lna_block lpf_block disc_block integ_block wcomp_block vref_block reset_block decap_block
BLOCK_BENCHES += cal_block seq_cosim stability
blocks: logic
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# Mismatch, outside CI, on four fixed-seed draws of five samples each: the current step at ARM
# at typical, slow and fast, the func bench (clock phase) on the sample with the largest step,
# then func and inl at MISMATCH_CORNER. Reports in build/mismatch.
SEEDS ?= 1 2 3 4
JOBS ?= 8
MISMATCH_BENCHES ?= func inl
MISMATCH_CORNER ?= typ
STEP_CORNERS ?= typ slow fast
mismatch: mismatch-step mismatch-benches

mismatch-step: logic layout
	@status=0; for corner in $(STEP_CORNERS); do for seed in $(SEEDS); do \
	  $(SIGNOFF) sim benches/mismatch/mismatch.toml armstep --corner $$corner --samples 5 --seed $$seed \
	    -j $(JOBS) --out build/mismatch/armstep/$$corner/seed$$seed > /dev/null || status=1; \
	done; done; \
	$(PYTHON) -m measure.armstep build/mismatch/armstep | tee build/mismatch/armstep.txt || exit 1; \
	set -- $$(sed -n 's/^worst = \([a-z]*\) \([0-9]*\) \([0-9]*\).*/\1 \2 \3/p' build/mismatch/armstep.txt); \
	$(SIGNOFF) sim benches/mismatch/mismatch.toml func --corner $$1 --seed $$2 --samples $$3 -j $(JOBS) \
	  --out build/mismatch/phase || status=1; exit $$status

mismatch-benches: logic layout
	@status=0; for seed in $(SEEDS); do \
	  $(SIGNOFF) sim benches/mismatch/mismatch.toml $(MISMATCH_BENCHES) --corner $(MISMATCH_CORNER) \
	    --samples 5 --seed $$seed -j $(JOBS) --out build/mismatch/$(MISMATCH_CORNER)/seed$$seed || status=1; \
	done; exit $$status

# block benches at the crossings of the ranges, outside CI
CROSSINGS := slow fast_low ss_best_passives ff_worst_passives
crossings: logic layout
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || exit 1; \
	done

# records that no row needs, outside CI, recorded in the design notes
RECORDS := benches/records/records.toml

# supply current of each block at rest, at typical, slow and fast
supplies: logic layout
	$(SIGNOFF) sim $(RECORDS) supplies --corner typ,slow,fast -j 3 --out build/records/supplies

# 2 pC hits 1, 4 and 8 us after a hit of ten times full scale, at the three corners
overload-recovery: logic layout
	$(SIGNOFF) sim $(RECORDS) overload --corner typ,slow,fast -j 3 --out build/records/overload

# The tester's fit of one ladder run, from its folder DIR of
# signoff sim signoff/ibaqt.toml ladder --corner typ --out DIR
LADDER_RUN ?= build/ladder_typ
LADDER_FOLDER := $(LADDER_RUN)/spec/ladder/$(CORNER)
LADDER_RECORD := $(LADDER_FOLDER)/tester_record.txt

$(LADDER_RECORD): $(LADDER_FOLDER)/out.txt
	$(PYTHON) -m tester.record $(LADDER_FOLDER) $@

tester-fit: $(LADDER_RECORD)
	$(PYTHON) -m tester $(LADDER_RECORD)

# the same record's fit for the datasheet; matplotlib is needed here alone
ladder-png: $(LADDER_RECORD)
	$(PYTHON) -m pip install -q -r requirements-plot.txt
	$(PYTHON) -m tester.plot $(LADDER_RECORD) doc/cal_ladder_fit.png

# Long records on the channel model, outside CI. model-runs makes the model bench's and the
# noise bench's runs at typical that the others read, unless MODEL_RUN and NOISE_RUN name others.
RECORDS_DIR := build/records
MODEL_RUN ?= $(RECORDS_DIR)/runs/spec/model/typ
NOISE_RUN ?= $(RECORDS_DIR)/runs/spec/noise/typ
TEMPERATURES ?= -20,0,27,50,85

# The noise row is unmet, so signoff's status is left aside here; the records fail on their own
# when a run gave no figures.
model-runs: logic layout
	-$(SIGNOFF) sim $(CONFIG) model noise --corner typ -j 2 --out $(RECORDS_DIR)/runs

# Poisson hits at a 1 MHz mean, each reading against the same charge alone
model-rate: logic
	$(PYTHON) -m measure.records rate $(MODEL_RUN) $(RECORDS_DIR)/rate

# The model's pedestal and gain from block benches at each temperature (typical process, 1.2 V)
# and at each DC supply (typical process, 27 C), beside the transistors' at 2 and 50 pC
SUPPLIES ?= 1.08,1.2,1.32
model-temperature: logic layout
	$(SIGNOFF) sim $(CONFIG) model --corner typ --at temp=$(TEMPERATURES) -j 5 --out $(RECORDS_DIR)/temperature
	$(PYTHON) -m measure.records temperature $(RECORDS_DIR)/temperature/spec/model $(RECORDS_DIR)/temperature

model-supply: logic layout
	$(SIGNOFF) sim $(CONFIG) model --corner typ --at vdd=$(SUPPLIES) -j 3 --out $(RECORDS_DIR)/supply
	$(PYTHON) -m measure.records supply $(RECORDS_DIR)/supply/spec/model $(RECORDS_DIR)/supply

# readings of 0.5, 2 and 50 pC with the .noise estimate added as seeded Gaussian samples
model-resolution: logic
	$(PYTHON) -m measure.records resolution $(MODEL_RUN) $(NOISE_RUN) $(RECORDS_DIR)/resolution

# The datasheet's curves from the runs of a sign-off run (SIGNOFF_RUN) and the records
SIGNOFF_RUN ?= build/signoff/ibaqt/spec
plots: model-resolution
	$(PYTHON) -m pip install -q -r requirements-plot.txt
	$(PYTHON) -m measure.plots transfer $(SIGNOFF_RUN)/inl/typ doc/transfer_inl.png
	$(PYTHON) -m measure.plots noise doc/noise_at_in.png $(SIGNOFF_RUN)/noise/typ $(SIGNOFF_RUN)/noise/slow
	$(PYTHON) -m measure.plots resolution $(RECORDS_DIR)/resolution doc/charge_resolution.png

# wall seconds and timepoints of every run of the last sign-off run
timetable:
	$(PYTHON) -m measure.timetable build/signoff/ibaqt

# the LNA alone at 50 pC and the slow corner, recorded in the design notes
lna-drive:
	$(SIGNOFF) sim $(CONFIG) lna_drive --corner slow

clean:
	rm -rf build

# the integrator's layout from its script, and a picture of it
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/qtc_integrator.py

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -rd gds=build/gds/qtc_integrator.gds -rd png=doc/qtc_integrator_layout.png -r layout/picture.py
