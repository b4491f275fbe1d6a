PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
PLOT_PYTHON ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSINGS := ss_325_hot,ff_325_hot,ff_325_cold,ff_400_cold_bcs,ff_400_cold_wcs,ss_400_cold_wcs,ss_400_cold_bcs,tt_325_hot,tt_400_hot,ss_325_cold_bcs,ff_400_hot_wcs
SKEWED := sf_325_cold,fs_325_cold,sf_325_hot,fs_325_hot,sf_400_hot,fs_400_hot
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,slow_cold,fast_hot
PLOTS := $(PLOT_PYTHON) doc/plots.py --extracted $(DATASHEET)/extracted $(DATASHEET)/ecg \
	--schematic $(DATASHEET)/schematic --out doc/img

.PHONY: all cases gds core-plot test pytest signoff sim blocks noise-shares thd-mismatch integrator \
	crossings crossings-table datasheet-runs datasheet clean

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

# the core's GDS is built, never committed; a fault's build reruns this on its patched copy
gds:
	$(KLAYOUT_PYTHON) layout/core.py --out build/gds/busnel_core.gds

core-plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/busnel_core.gds --out doc/img/core.png

test: gds pytest signoff

sim: gds
	signoff sim signoff/busnel.toml ecg --corner tt

blocks:
	signoff sim signoff/busnel.toml block_bias block_ota block_ccii block_buffer --corner tt,slow_cold,fast_hot --out build/blocks

# the shares split the schematic's device paths, which an extracted core does not keep
noise-shares:
	signoff sim runs/noise_shares.toml noise_shares --corner tt --schematic --out build/noise_shares

thd-mismatch: gds
	signoff sim runs/thd_mismatch.toml thd -j 4 --out build/thd_mismatch

# figures for the datasheet that no row gates; the second run goes ahead when the first fails
integrator: gds
	mkdir -p build/integrator
	git describe --always --dirty > build/integrator/commit
	status=0; \
	signoff sim signoff/busnel.toml psrr cm_range out_range recovery idle \
		--corner tt,slow_cold,fast_hot -j 2 --out build/integrator/corners || status=1; \
	signoff sim signoff/busnel.toml psrr --corner tt --samples 30 -j 2 --out build/integrator/mismatch || status=1; \
	exit $$status

# both runs go ahead when one misses a row, and the target fails if either failed
crossings: gds
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	status=0; \
	signoff sim runs/crossings.toml block_bias block_ota block_ccii block_buffer ac thd slew beat loop startup \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/full || status=1; \
	signoff sim runs/crossings.toml ac thd beat loop \
		--corner $(SKEWED) --samples 0 -j 4 --out build/crossings/skewed || status=1; \
	exit $$status

crossings-table:
	$(PYTHON) doc/crossings.py --commit build/crossings/commit --out doc/crossings.rst build/crossings/full build/crossings/skewed

# every signoff sim empties its folder, so the long ecg run at tt keeps its own. --samples 0
# leaves out the 30-sample thd row, but the rows with their own supply still run at each corner.
datasheet-runs: gds
	signoff sim signoff/busnel.toml ac noise thd slew --corner $(DATASHEET_CORNERS) --samples 0 -j 2 \
		--out $(DATASHEET)/extracted
	signoff sim signoff/busnel.toml ecg --corner tt -j 2 --out $(DATASHEET)/ecg
	signoff sim signoff/busnel.toml ac --schematic --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET)/schematic

datasheet: datasheet-runs core-plot
	signoff sim signoff/busnel.toml model --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET)/model
	$(PLOTS) --model $(DATASHEET)/model

clean:
	rm -rf build
