# nikread build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

ENCODER := build/logic/encoder.vvp

.PHONY: all test pytest signoff run gds model-records clean

all: test

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(ENCODER) gds
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# drawn comparator core; KLayout's Python carries the kit's PCell library
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

# whole circuit at typical, printing the 24 codes
run: $(ENCODER)
	signoff sim signoff/nikread.toml column --corner tt --samples 0 --out build/run
	@grep '^column: ' build/run/spec/column/tt/post.log

# long records on the threshold model, from a model bench run at all five corners
MODEL_RUN ?= build/signoff/nikread/spec/model

model-records:
	$(PYTHON) tools/model_records.py $(MODEL_RUN)

# encoder for the whole-circuit deck
$(ENCODER): logic/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build spec
