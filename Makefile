# Tayfin build and test

KIT ?= sky130
export PDK_ROOT
PYTHON ?= python3
JOBS ?= $(shell nproc)
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_RC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SIZES = design/$(KIT)/ctle.sizes.toml
SCHEMATIC = build/schematic/ctle.sch
SYMBOL = build/schematic/ctle.sym
NETLIST = build/netlist/ctle.spice
LAYOUT = build/layout/ctle.gds
CONFIG = signoff/ctle_$(KIT).toml

.PHONY: ctle sizes schematic netlist layout signoff check-schematic pytest test clean char char-short plots check-char \
	check-vip3 check-gate-magic check-split check-offset char-splits crossings mc500 gradient parasitics \
	check-dummies

# main job: build the block and sign it off
ctle: netlist layout signoff

# schematic from the sizes file, into build/; the sign-off run holds the committed one equal to it
schematic: $(SCHEMATIC) $(SYMBOL)
$(SCHEMATIC): $(SIZES) tayfin/schematic.py tayfin/sizes.py
	$(PYTHON) -m tayfin schematic --kit $(KIT) --out $(SCHEMATIC)

# Copy the drawn symbol beside the schematic. xschem takes the subcircuit's port order
# from the symbol of the same name there, and without one quietly falls back to the
# order of the schematic's port pins.
$(SYMBOL): design/$(KIT)/ctle.sym
	mkdir -p build/schematic
	cp $< $@

# netlist from the schematic
netlist: $(NETLIST)
$(NETLIST): $(SCHEMATIC) $(SYMBOL)
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N ctle.spice $(CURDIR)/$(SCHEMATIC)
	test -s $(NETLIST)

# layout from the sizes file
layout: $(LAYOUT)
$(LAYOUT): $(SIZES) layout/$(KIT)/ctle.tcl layout/$(KIT)/devices.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && SIZES=$(CURDIR)/$(SIZES) magic -dnull -noconsole \
	    -rcfile $(MAGIC_RC) $(CURDIR)/layout/$(KIT)/ctle.tcl > ctle_layout.log 2>&1 \
	    || { tail -30 ctle_layout.log; exit 1; }
	test -s $(LAYOUT)

# sizes from the sizer, into build/; the sign-off run holds the committed file equal to them
SIZED = build/sizer/ctle.sizes.toml
sizes: $(SIZED)
$(SIZED): tayfin/sizer.py tayfin/candidates.py tayfin/offset.py tayfin/writer.py tayfin/config.py tayfin/ctle.py \
	    tayfin/split.py tayfin/gate.py tayfin/tables.py tayfin/junctions.py \
	    design/$(KIT)/ctle.parasitics.toml $(wildcard tables/$(KIT)/*.npz) signoff/ctle_$(KIT).limits.toml \
	    $(CONFIG)
	$(PYTHON) -m tayfin size --kit $(KIT) --out $(SIZED)

# Extracted netlist of the drawn block. Extraction logs go to their own folder because
# signoff extract empties its --out folder, by default the sign-off run's.
EXTRACTED = build/extracted/ctle.spice
$(EXTRACTED): $(LAYOUT) $(NETLIST) $(CONFIG)
	signoff extract $(CONFIG) -j $(JOBS) --out build/parasitics/extract
	test -s $(EXTRACTED)

# Wiring of the drawn block from its extraction, into build/. The sign-off run holds the
# committed design/$(KIT)/ctle.parasitics.toml equal to it.
PARASITICS = build/parasitics/ctle.parasitics.toml
parasitics: $(PARASITICS)
$(PARASITICS): $(EXTRACTED) $(SIZES) tayfin/parasitics.py tayfin/candidates.py
	$(PYTHON) -m tayfin.parasitics --kit $(KIT) --netlist $(EXTRACTED) --out $(PARASITICS)

# every dummy of the extracted block on vss; LVS drops a device whose terminals share one net
check-dummies: $(EXTRACTED)
	$(PYTHON) -m tayfin.dummies --netlist $(EXTRACTED) --sizes $(SIZES)

# whole sign-off run; only a last line of SIGNOFF PASS is signed off
signoff: netlist layout sizes parasitics
	signoff run $(CONFIG) | tee build/signoff_$(KIT).log
	@tail -n 1 build/signoff_$(KIT).log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Binding and own rows again on the schematic. signoff run judges the extracted netlist only
# where a layout exists, and signoff sim exits non-zero on a missed row or a failed run. The
# noise and transient benches carry stretch rows only and stay on the extracted netlist.
SCHEMATIC_BENCHES = ac offset cm
check-schematic: netlist
	@status=0; for bench in $(SCHEMATIC_BENCHES); do \
	    echo "== signoff sim $(CONFIG) $$bench --schematic"; \
	    signoff sim $(CONFIG) $$bench --schematic --out build/schematic_sim/$$bench -j $(JOBS) || status=1; \
	done; exit $$status

# characterisation tables of both kits, in full
char:
	$(PYTHON) -m tayfin char --kit sky130 --jobs $(JOBS)
	$(PYTHON) -m tayfin char --kit ihp-sg13g2 --jobs $(JOBS)

# short form held against the committed tables
char-short:
	$(PYTHON) -m tayfin char --kit sky130 --short --jobs $(JOBS)
	$(PYTHON) -m tayfin char --kit ihp-sg13g2 --short --jobs $(JOBS)

# ac bench at every crossing of the specification's ranges, outside CI
crossings: netlist layout
	$(PYTHON) -m tayfin.crossings --write

# split tables only, drawn and extracted
char-splits:
	$(PYTHON) -m tayfin char --kit sky130 --table splits --jobs $(JOBS)
	$(PYTHON) -m tayfin char --kit ihp-sg13g2 --table splits --jobs $(JOBS)

# fT, VIP3 and the small-signal values against second simulations
check-char:
	$(PYTHON) -m tayfin check --kit sky130 --jobs $(JOBS)
	$(PYTHON) -m tayfin check --kit ihp-sg13g2 --jobs $(JOBS)

check-vip3:
	$(PYTHON) -m tayfin check --kit sky130 --check vip3 --jobs $(JOBS)

# tool's Rg against Magic's resistance extraction of segmented gates
check-gate-magic:
	$(PYTHON) -m tayfin.gate_magic

# split choice of the committed case
check-split:
	$(PYTHON) -m tayfin split --case tests/cases/split_sky130.toml
	$(PYTHON) -m tayfin size --kit sky130 --check-split

# sizer's offset terms against mismatch samples of the schematic, two RS lengths
check-offset:
	$(PYTHON) -m tayfin.offset_check

# offset over 500 mismatch samples of the extracted netlist, outside CI; make mc500 SEED=N for another draw
SEED ?= 20261225
mc500: netlist layout
	$(PYTHON) -m tayfin.mc500 --seed $(SEED) --jobs $(JOBS)

plots:
	$(PYTHON) -m tayfin plots --kit sky130
	$(PYTHON) -m tayfin plots --kit ihp-sg13g2
	rm -rf build/plots/noise_run build/plots/tran_run
	signoff sim $(CONFIG) noise --out build/plots/noise_run -j $(JOBS)
	$(PYTHON) -m tayfin.noise plot --run build/plots/noise_run
	signoff sim $(CONFIG) tran --corner tt_27 --out build/plots/tran_run -j $(JOBS)
	$(PYTHON) -m tayfin.eye --plot build/plots/tran_run/spec/tran/tt_27/eye_wave.txt build/plots/eye_sky130.png

pytest: netlist layout
	$(PYTHON) -m pytest -v tests

# test command of the README; each stage prints its time
test:
	@t=$$(date +%s); $(MAKE) --no-print-directory netlist layout && \
	    echo "== netlist and layout: $$(($$(date +%s) - t)) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory check-dummies && \
	    echo "== dummies: $$(($$(date +%s) - t)) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory pytest && \
	    echo "== pytest: $$(($$(date +%s) - t)) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory signoff && \
	    echo "== signoff run: $$(($$(date +%s) - t)) s"
	@t=$$(date +%s); $(MAKE) --no-print-directory check-schematic && \
	    echo "== schematic rows: $$(($$(date +%s) - t)) s"

clean:
	rm -rf build

# input offset of threshold gradients across the pair row, the old arrangement against the layout's
gradient: layout
	$(PYTHON) -m tayfin.gradient table --old tests/cases/pair_fingers_d3c5e4a.csv --gds $(LAYOUT) --sizes $(SIZES)
