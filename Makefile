# ==============================================================================
# Makefile    build and test targets, sram16x16
# ==============================================================================

COSIM_SOURCES = cosim/sram_cosim.sv cosim/sram_test_driver.sv rtl/sram_sequencer.sv
COSIM_LIBRARY = build/cosim/sram_cosim.so

.PHONY: all test clean

all: $(COSIM_LIBRARY)

# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------
# vlnggen names its library after the first source ending in .v and finds
# none among .sv files, so it writes ".so", which is renamed here.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module sram_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	mv build/cosim/.so $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

clean:
	rm -rf build/cosim

# ------------------------------------------------------------------------------
# Sequencer bench and flow
# ------------------------------------------------------------------------------
.PHONY: sequencer-bench sequencer-flow

sequencer-bench:
	python3 tb/run_sequencer.py --build build/sequencer

sequencer-flow:
	python3 flow/run_flow.py --work build/flow --cores 4

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
# A write and read of the macro with the sequencer at tt, printing its figures.
.PHONY: read

read: $(COSIM_LIBRARY) layout
	signoff sim signoff/sram16x16.toml read --corner tt --out build/signoff/read

# ------------------------------------------------------------------------------
# Characterisation outside CI
# ------------------------------------------------------------------------------
# Each writes its figures under build/characterisation and its table in
# spec/table.md there.
.PHONY: clock-limits read-tight energy offset-mismatch cell-mismatch crossings

CHARACTERISATION = build/characterisation

# the read bench at ss_cold with a shorter high or low phase than the
# stated minimum; a run that reads wrong still records its figures
CLOCK_LIMITS = ss_cold_high_2p4,ss_cold_high_2p7,ss_cold_low_1p8,ss_cold_low_2p2

clock-limits: $(COSIM_LIBRARY) layout
	-signoff sim benches/clock_limits.toml read --corner $(CLOCK_LIMITS) -j $(CORES) \
		--out $(CHARACTERISATION)/clock_limits

# the read bench at ss_cold as in CI and with reltol 1e-4 and a 20 ps step
# limit, whose splits and access times must agree within 5 %
# A run that misses a limit still records its figures, so both runs go on
# and the last step fails on any figure that either run left without a value.
READ_TIGHT_RUN = $(CHARACTERISATION)/read_ss_cold_tight

read-tight: $(COSIM_LIBRARY) layout
	-signoff sim signoff/sram16x16.toml read --corner ss_cold --out $(READ_RUN)
	-signoff sim benches/read_tight.toml read --corner ss_cold_tight --out $(READ_TIGHT_RUN)
	python3 -m measure.agreement $(READ_RUN)/spec/values.csv $(READ_TIGHT_RUN)/spec/values.csv

# read energy of each block at tt, on the extracted slice
energy: $(COSIM_LIBRARY) layout
	signoff sim benches/energy.toml energy --corner tt --out $(CHARACTERISATION)/energy

# 300 samples of the sense offset on the extracted slice, two seeds at each
# of the five corners, pooled into one table
OFFSET_CORNERS = tt ss_cold sf_hot fs_hot ff_hot
OFFSET_SEEDS   = 7 2027
OFFSET_SAMPLES = 300

offset-mismatch: layout
	for corner in $(OFFSET_CORNERS); do \
		for seed in $(OFFSET_SEEDS); do \
			signoff sim signoff/sram16x16.toml offset --samples $(OFFSET_SAMPLES) --seed $$seed \
				--corner $$corner -j $(CORES) \
				--out $(CHARACTERISATION)/offset_$${corner}_seed$$seed || exit 1; \
		done; \
	done
	python3 scripts/pool_offset.py $(CHARACTERISATION) --samples $(OFFSET_SAMPLES) \
		--corners $(OFFSET_CORNERS) --seeds $(OFFSET_SEEDS) --out $(CHARACTERISATION)/offset_pooled.md

# the bitcell's mismatch rows, two 300-sample draws at every corner; the
# figures are in each run's spec/table.md
cell-mismatch:
	for seed in $(OFFSET_SEEDS); do \
		signoff sim signoff/sram16x16.toml snm write_margin --samples $(OFFSET_SAMPLES) --seed $$seed \
			-j $(CORES) --out $(CHARACTERISATION)/cell_seed$$seed || exit 1; \
	done

# each block's shortest bench at the crossings of the corners
CROSSINGS = ss_cold_rc_low,ff_hot_low_supply,ff_cold,ss_hot_high_supply

crossings: $(COSIM_LIBRARY) layout
	signoff sim benches/crossings.toml snm write_margin --corner $(CROSSINGS) \
		-j $(CORES) --out $(CHARACTERISATION)/crossings_cell
	signoff sim benches/crossings.toml offset read --samples 0 --corner $(CROSSINGS) \
		-j $(CORES) --out $(CHARACTERISATION)/crossings_macro

CORES ?= $(shell nproc)

# ------------------------------------------------------------------------------
# Column slice layout
# ------------------------------------------------------------------------------
# The GDS is built, never committed. doc/column_layout.png is committed and
# remade by `make layout-png`.
PYTHON_EXE ?= python3
COLUMN_GDS = build/layout/column.gds

.PHONY: layout layout-png

all: layout

layout: $(COLUMN_GDS)

$(COLUMN_GDS): layout/column.py
	$(PYTHON_EXE) layout/column.py $@

layout-png: $(COLUMN_GDS)
	klayout -zz -rd gds=$(COLUMN_GDS) -rd png=doc/column_layout.png -r layout/plot.py

# ------------------------------------------------------------------------------
# Model and datasheet plots
# ------------------------------------------------------------------------------
# The model bench at every corner, and the datasheet's plots from the benches'
# own output. The plots need matplotlib, which CI does not install.
.PHONY: model plots

MODEL_RUN = $(CHARACTERISATION)/model
READ_RUN  = $(CHARACTERISATION)/read_ss_cold
SNM_RUN   = $(CHARACTERISATION)/snm_sf_hot

model: $(COSIM_LIBRARY) layout
	signoff sim signoff/sram16x16.toml model --corner tt,ss_cold,sf_hot,fs_hot,ff_hot \
		-j $(CORES) --out $(MODEL_RUN)

$(READ_RUN)/spec/read/ss_cold/read.data: $(COSIM_LIBRARY) $(COLUMN_GDS)
	signoff sim signoff/sram16x16.toml read --corner ss_cold --out $(READ_RUN)

$(SNM_RUN)/spec/snm/sf_hot/butterfly_q.data:
	signoff sim signoff/sram16x16.toml snm --corner sf_hot --samples 0 --out $(SNM_RUN)

plots: $(READ_RUN)/spec/read/ss_cold/read.data $(SNM_RUN)/spec/snm/sf_hot/butterfly_q.data
	python3 scripts/plot_datasheet.py read $(READ_RUN)/spec/read/ss_cold/read.data --vdd 1.62 \
		--column 0 --out doc/read_ss_cold.png \
		--title "Read at ss_cold (1.62 V, -40 C), extracted slices in the macro"
	python3 scripts/plot_datasheet.py butterfly $(SNM_RUN)/spec/snm/sf_hot --out doc/read_butterfly.png \
		--title "Read butterfly, schematic bitcell, sf_hot (1.62 V, 105 C), nominal"
	python3 scripts/plot_datasheet.py offset $(CHARACTERISATION)/offset_tt_seed7 \
		$(CHARACTERISATION)/offset_ss_cold_seed7 $(CHARACTERISATION)/offset_sf_hot_seed7 \
		$(CHARACTERISATION)/offset_fs_hot_seed7 $(CHARACTERISATION)/offset_ff_hot_seed7 \
		--out doc/offset_histogram.png --title "Sense offset, extracted slice, 300 samples, seed 7"
	python3 scripts/plot_datasheet.py model $(MODEL_RUN) --out doc/model_corners.png \
		--title "Model against transistors"
