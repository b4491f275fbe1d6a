PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cases test pytest signoff sim blocks thd-mismatch hot-mismatch clean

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

blocks:
	signoff sim signoff/busnel.toml block_bias block_ota block_ccii block_buffer --corner tt,slow_cold,fast_hot --out build/blocks

thd-mismatch:
	signoff sim runs/thd_mismatch.toml thd -j 4 --out build/thd_mismatch

hot-mismatch:
	signoff sim runs/hot_mismatch.toml thd -j 4 --corner tt --out build/hot_mismatch

clean:
	rm -rf build
