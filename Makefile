RTL := rtl/encoder.sv rtl/trim_search.sv rtl/bilfold_logic.sv rtl/bilfold_cosim.sv
GENERATED := cells/reference_ladder.spice cells/bilfold.spice
PYTHON ?= python3
JOBS ?= $(shell nproc)
# a python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SINE_RUN := build/sine

.PHONY: all deps rtl cells test check sine model replica-sweep mismatch calibration-draws crossed held-trim layout flow clean

all: rtl cells layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/bilfold_cosim.vvp

build/rtl/bilfold_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

cells: $(GENERATED)

cells/%.spice: cells/%.py
	$(PYTHON) $<

test: deps all
	$(PYTHON) -m pytest -q tests

# unit tests, then the whole sign-off of each configuration; the list of what is still open is printed either way
check: test
	signoff run -j $$(nproc) signoff/folder.toml; folder=$$?; \
	signoff run -j $$(nproc) signoff/bilfold.toml; status=$$?; \
	signoff run -j $$(nproc) signoff/held_trim.toml; held=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; [ $$folder -eq 0 ] && [ $$status -eq 0 ] && [ $$held -eq 0 ]

# the converter's main job: a sine record at the typical corner, its SNDR, power and spectrum
sine: deps all
	signoff sim signoff/bilfold.toml sine --corner typ --out $(SINE_RUN)
	$(PYTHON) -m bilfold.spectrum $(SINE_RUN)/spec/sine/typ $(SINE_RUN)/sine_spectrum.png

# the model at the typical corner: SNDR and SFDR in bin 59 from its block benches, its INL over
# three fixed-seed draws, and its spectrum in build/model/model_spectrum.png; a draw over the INL
# limit is printed, and the summary fails on a draw that did not run
MODEL_RUN := build/model
model: deps all
	signoff sim signoff/bilfold.toml model --corner typ --out $(MODEL_RUN)
	-signoff sim signoff/bilfold.toml inl --corner typ --samples 3 -j 2 --out build/inl
	$(PYTHON) -m bilfold.model_bench summary $(MODEL_RUN)/spec/model build/inl/spec/inl $(MODEL_RUN)/model_spectrum.png

# the replica against every trim code at the four corners, recorded in doc/replica_sweep.txt
replica-sweep: deps all
	signoff sim signoff/bilfold.toml replica_sweep --corner typ,slow_hot,slow_cold,fast_cold -j 4 --out build/replica_sweep
	$(PYTHON) -m bilfold.replica_sweep --record build/replica_sweep/spec/replica_sweep doc/replica_sweep.txt

# transistor-level INL, DNL and missing codes over 20 fixed-seed draws at typical, recorded in
# doc/mismatch.txt with any draw that failed
mismatch: deps all
	-signoff sim signoff/bilfold.toml mismatch --corner typ --samples 20 -j $(JOBS) --out build/mismatch
	$(PYTHON) -m bilfold.mismatch --record build/mismatch/spec/mismatch doc/mismatch.txt
	cat doc/mismatch.txt

# the calibration bench over 8 fixed-seed draws at slow_cold, where one trim code is smallest,
# recorded in doc/calibration_draws.txt with any draw that failed
calibration-draws: deps all
	-signoff sim signoff/bilfold.toml calibration --corner slow_cold --samples 8 -j $(JOBS) --out build/calibration_draws
	$(PYTHON) -m bilfold.calibration --record build/calibration_draws/spec/calibration doc/calibration_draws.txt
	cat doc/calibration_draws.txt

# every block's shortest bench, the dnl and calibration benches at the crossed corners that the
# specification's ranges allow (benches/crossed.toml), outside the sign-off
CROSSED := fast_hot_low,slow_cold_high,typ_passives_high,typ_passives_low
crossed: deps all
	-signoff sim benches/crossed.toml comparator track_hold switch bias startup stability replica folder_extracted dnl calibration --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed
	cat build/crossed/spec/table.md

# the held trim bench for every pair of 0, 55 and 110 C as search and running temperature, for tt, ss
# and ff at both ends of the supply (benches/held_trim_grid.toml), recorded in doc/held_trim.txt with any
# corner that failed
HELD := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/held_trim_grid.toml | paste -sd, -)
held-trim: deps all
	-signoff sim benches/held_trim_grid.toml held_trim --corner $(HELD) -j $(JOBS) --out build/held_trim
	$(PYTHON) -m bilfold.held_trim --record build/held_trim/spec/held_trim doc/held_trim.txt
	cat doc/held_trim.txt

# one folder with its interpolator mirror, drawn from the kit's PCells (signoff/folder.toml)
layout: build/layout/folder.gds build/layout/folder_merged.spice

build/layout/folder.gds: layout/folder.py cells/folder.spice
	$(KLAYOUT_PYTHON) layout/folder.py $@

# magic's extraction with each array's parallel units as one device, which the benches simulate
build/layout/folder_merged.spice: build/layout/folder.gds bilfold/netlist.py
	signoff extract signoff/folder.toml folder
	$(PYTHON) -m bilfold.netlist build/extracted/folder.spice $@

# the logic through the kit's stock OpenROAD flow at 200 MHz, its route violations and its slack at
# the slow and fast corners
flow:
	$(PYTHON) -m bilfold.flow build/flow

clean:
	rm -rf build
