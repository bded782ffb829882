PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VECTORS := tb/vectors_convert.sp tb/vectors_settle.sp tb/vectors_power.sp

.PHONY: all convert linearity-long setup test unit generated signoff pending clean

all: $(VECTORS)

tb/vectors_%.sp: tools/gen_vectors.py
	$(PYTHON) tools/gen_vectors.py $* > $@

# main job: the whole macro converting every carry at tt
convert: $(VECTORS)
	signoff sim signoff/dac.toml convert --corner tt

# one linearity run at tt, with the time-outs of tb/long.toml
linearity-long:
	signoff sim tb/long.toml linearity --corner tt --samples 0

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup unit generated signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# committed vectors must equal what their generator writes now
generated:
	@for name in convert settle power; do \
	  $(PYTHON) tools/gen_vectors.py $$name | cmp -s - tb/vectors_$$name.sp \
	    || { echo "tb/vectors_$$name.sp differs from tools/gen_vectors.py $$name"; exit 1; }; \
	done

signoff: $(VECTORS)
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
