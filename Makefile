PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cases test pytest signoff sim clean

all: cases

cases:
	$(PYTHON) benches/ecg.py --out tests/cases

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

sim:
	signoff sim signoff/busnel.toml ecg --corner tt

clean:
	rm -rf build
