# nikread build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

ENCODER := build/logic/encoder.vvp

.PHONY: all test pytest signoff run gds plots model-records clean

all: test

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side, so that the core's ten extracted decision runs fill
# the cores that the read-out's last runs leave idle. Each log is printed when its run ends.
SIGNOFF_JOBS_core ?= 4
SIGNOFF_JOBS_nikread ?= 8

signoff: $(ENCODER) gds
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in core) jobs=$(SIGNOFF_JOBS_core);; *) jobs=$(SIGNOFF_JOBS_nikread);; esac; \
	  echo "signoff run $$config -j $$jobs (log build/logs/$$name.log)"; \
	  signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1 & \
	  eval "pid_$$name=$$!"; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  eval "pid=\$$pid_$$name"; \
	  if wait $$pid; then result=0; else result=$$?; status=1; fi; \
	  echo "==== signoff run $$config (exit $$result)"; \
	  cat build/logs/$$name.log; \
	done; \
	exit $$status

# drawn comparator core; KLayout's Python carries the kit's PCell library
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

# whole circuit at typical, printing the 24 codes
run: $(ENCODER)
	signoff sim signoff/nikread.toml column --corner tt --samples 0 --out build/run
	@grep '^column: ' build/run/spec/column/tt/post.log

# datasheet plots from the folders of a whole run (PLOTS_RUN, made by PLOTS_NAME), one with ONLY=NAME
PLOTS_RUN ?= build/signoff/nikread
plots:
	$(PYTHON) tools/plots.py $(PLOTS_RUN) $(if $(ONLY),--only $(ONLY)) $(if $(PLOTS_NAME),--run-name "$(PLOTS_NAME)")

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
