PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VECTORS := tb/vectors_convert.sp tb/vectors_settle.sp tb/vectors_power.sp tb/vectors_model.sp tb/vectors_model_tail.sp tb/vectors_tone.sp
EXTRACTED := build/layout/ladder_core.merged.spice
SETUP := build/setup.done

.PHONY: all convert model tone-transistors trim trim-transistors datasheet linearity-long linearity-rc layout extracted crossings setup test unit generated signoff pending clean

all: $(VECTORS)

tb/vectors_%.sp: tools/gen_vectors.py
	$(PYTHON) tools/gen_vectors.py $* > $@

# main job: the whole macro converting every carry at tt
convert: $(VECTORS) $(EXTRACTED)
	signoff sim signoff/dac.toml convert --corner tt

# the model on one parameter file: settled transfer, INL, DNL and tone SFDR
MODEL_PARAMS ?= tests/cases/model_params_ideal.txt
model: $(SETUP)
	$(PYTHON) tools/run_model.py $(MODEL_PARAMS) --out build/model

# coherent 0.996 MHz tone of 512 codes through the macro at tt and ss_cold, beside
# the model's spectrum of the same codes with the parameters of the same corner,
# outside CI; every step is a long run, one core each
TONE := build/tone-transistors
tone-transistors: $(VECTORS) $(EXTRACTED)
	signoff sim tb/tone.toml tone_transistors --corner tt --out $(TONE)/tt
	signoff sim tb/tone.toml tone_transistors --corner ss_cold --out $(TONE)/ss_cold
	signoff sim signoff/dac.toml model --corner tt --samples 0 --out $(TONE)/model_tt
	signoff sim signoff/dac.toml model --corner ss_cold --samples 0 --out $(TONE)/model_ss_cold
	$(PYTHON) tools/tone_spectra.py --out $(TONE)/compare --plot doc/plots/tone_spectra.png \
	  --title "tone_transistors (extracted core, other blocks schematic) and model, nominal, commit $$(git rev-parse --short HEAD)" \
	  --corner tt $(TONE)/tt/spec/tone_transistors/tt $(TONE)/model_tt/spec/model/tt/model_params.txt \
	  --corner ss_cold $(TONE)/ss_cold/spec/tone_transistors/ss_cold $(TONE)/model_ss_cold/spec/model/ss_cold/model_params.txt

# trim procedure on the model against the exhaustive best, with the reset test
trim: $(SETUP)
	$(PYTHON) tools/trim_bench.py --out build/trim

# trim procedure on transistors through d_cosim at ss, 27 C, 3.3 V, seeds 1 and 2,
# beside the linearity bench's trims for the same process and seeds, outside CI
trim-transistors: $(VECTORS) $(EXTRACTED)
	signoff sim tb/trim.toml trim_transistors --corner ss_trim --samples 2 -j 2 --schematic --out build/trim-transistors
	signoff sim signoff/dac.toml linearity --corner ss_cold --samples 2 -j 2 --schematic --out build/trim-transistors/linearity

# datasheet curves and table from the run folders of the last make signoff
datasheet: $(SETUP)
	$(PYTHON) tools/datasheet_plots.py --runs build/signoff/dac/spec --out doc/plots
	$(PYTHON) tools/datasheet_table.py --config signoff/dac.toml --config signoff/core.toml \
	  --values build/signoff/dac/spec/values.csv --values build/signoff/core/spec/values.csv \
	  --document doc/datasheet.md

# ladder_core from its Magic script, EXTBlock added, every route held to its budget
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(SETUP)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/run.tcl > magic.log 2>&1 \
	  || { tail -5 magic.log; exit 1; }
	klayout -zz -r layout/add_extblock.py -rd gds=build/layout/ladder_core.gds
	$(PYTHON) tools/route_budget.py build/layout/ladder_core.routes
	$(PYTHON) tools/kit_rules.py build/layout/ladder_core.gds --cell ladder_core

# Magic extracts every finger as a device of its own, which makes the benches several
# times slower, so the fingers are merged back into the devices of the schematic.
extracted: layout
	signoff extract signoff/core.toml ladder_core -D extracted= --to build/layout/magic --out build/layout/extract
	$(PYTHON) tools/merge_fingers.py build/layout/magic/ladder_core.spice --out build/layout/ladder_core.merged.spice

# The benches read the extracted core, so it is built where it is missing or older
# than its sources.
$(EXTRACTED): $(wildcard layout/*) spice/ladder_core.sp signoff/core.toml tools/merge_fingers.py
	$(MAKE) extracted

# full sweeps of all 1024 codes at tt, seeds 1 and 2, with the time-outs of tb/long.toml
linearity-long: $(EXTRACTED)
	signoff sim tb/long.toml linearity_long --corner tt --samples 2

# full sweeps at tt, nominal devices, on Magic's own extraction with wire resistance
# and on the C-only extraction of the benches, outside CI
linearity-rc: extracted
	signoff sim tb/rc_long.toml linearity_long --corner tt -D extracted= --out build/linearity-rc
	signoff sim tb/long.toml linearity_long --corner tt --samples 0 --out build/linearity-rc/c-only

# each block's shortest bench at the crossings of the ranges, outside CI; the loop
# is compensated against the drawn core's IOUT wiring, so it runs on the extracted core
CROSSINGS := ss_cold_high,ff_hot_low,ff_passives_slow,ss_passives_fast
CROSSING_BENCHES := bias_dev startup servo trim_offset_dev offset_step_dev trim_msb_dev opamp_step driver_dev register_dev
crossings: $(VECTORS) $(EXTRACTED)
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim tb/crossings.toml $$bench --corner $(CROSSINGS) --schematic -j 4 --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim tb/crossings.toml loop --corner $(CROSSINGS) -j 4 --out build/crossings/loop || status=1; \
	exit $$status

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $(SETUP)

$(SETUP): requirements.txt
	$(MAKE) setup

test: setup unit generated signoff pending

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

# committed vectors must equal what their generator writes now
generated:
	@for name in convert settle power model model_tail tone; do \
	  $(PYTHON) tools/gen_vectors.py $$name | cmp -s - tb/vectors_$$name.sp \
	    || { echo "tb/vectors_$$name.sp differs from tools/gen_vectors.py $$name"; exit 1; }; \
	done

signoff: $(VECTORS) extracted
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
