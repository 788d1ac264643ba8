PANLOOP := target/release/panloop
BLOCKS := loop_core mirror_pair mirror_pair_pmos
SCHEMATICS := squaring_reciprocal
# test cells of the squaring-reciprocal cell's rows, written beside its netlist
ROWS := sr_cascodes sr_drivers sr_bias sr_pmos sr_level_shift sr_trim sr_dac sr_dac_low sr_resistors sr_mim
# the scripts' packages go into a venv of our own, on top of the system's klayout and numpy
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= 2
SOURCES := Cargo.toml $(wildcard Cargo.lock) $(shell find crates -name '*.rs' -o -name Cargo.toml)
LOCK_SOURCE ?= ../shared/lock

.PHONY: all test check-primitives floorplan margins margins-extracted wiring-transfer trim trim-mismatch views step-deck transfer-deck lock signoff clean
.SECONDEXPANSION:

all: $(foreach b,$(BLOCKS),build/$(b)/$(b).gds) $(foreach s,$(SCHEMATICS),build/$(s)/$(s).spice)

$(PANLOOP): $(SOURCES)
	cargo build --release --locked
	touch $@

build/%.gds: $(PANLOOP) blocks/$$(notdir $$*).toml
	$(PANLOOP) block blocks/$(notdir $*).toml --out $(dir $@)

# blocks with a schematic and no layout yet
$(foreach s,$(SCHEMATICS),build/$(s)/$(s).spice): build/%.spice: $(PANLOOP) blocks/$$(notdir $$*).toml $(foreach b,$(BLOCKS),blocks/$(b).toml)
	$(PANLOOP) block blocks/$(notdir $*).toml --out $(dir $@)

$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install 'klayout>=0.30,<0.31'
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install 'numpy>=2,<3'
	$(PYTHON) -c 'import spicelib' 2>/dev/null || $(PYTHON) -m pip install 'spicelib==1.6.4'
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install 'matplotlib>=3.6,<4'

test: all $(PYTHON)
	cargo test --release --locked
	$(PYTHON) -m unittest discover -s checks -p 'test_*.py'
	$(PYTHON) -m unittest discover -s benches/squaring_reciprocal -p 'test_*.py'
	$(PYTHON) benches/squaring_reciprocal/step_deck.py --check
	$(PYTHON) benches/squaring_reciprocal/transfer_deck.py --check
	$(PYTHON) -m unittest discover -s scripts -p 'test_*.py'
	$(PYTHON) scripts/hand_analysis.py --jobs $(JOBS)

# our own layout rules for HBT arrays, on every built GDS
check-primitives: all $(PYTHON)
	$(PYTHON) checks/primitives.py $(foreach b,$(BLOCKS),build/$(b)/$(b).gds) $(foreach r,$(ROWS),build/squaring_reciprocal/$(r).gds)

# the stack planned from the built cells' sizes, with the pictures of the stack and of each row
floorplan: all $(PYTHON)
	$(PYTHON) scripts/floorplan.py --build build --gds build/floorplan/stack.gds --pictures doc/floorplan

# phase margin of every loop of the squaring-reciprocal schematic, four input extremes, five corners
margins: all $(PYTHON)
	$(PYTHON) scripts/loop_margin.py --workers $(JOBS)

# the same with loop_core extracted from its layout, each point against the schematic run above
margins-extracted: all $(PYTHON)
	signoff extract signoff/squaring_reciprocal.toml loop_core --out build/extract_loop_core --to build/extracted
	$(PYTHON) scripts/loop_margin.py --workers $(JOBS) --array build/extracted/loop_core.spice \
		--out build/loop_margin_extracted --against build/loop_margin/results.csv

# transfer error at (2, 20) and (20, 2) uA with loop_core's wiring resistance, tt typical and ss_cold high
wiring-transfer: all $(PYTHON)
	$(PYTHON) scripts/wiring_transfer.py --workers $(JOBS)

# ln Iz of every trim code at the five corners and at tt cold and hot, mid code against It = 0
trim: all $(PYTHON)
	$(PYTHON) scripts/trim_characterise.py --workers $(JOBS)

# codes 24 to 40 on the spec's 40 mismatch samples, steps in designed steps
trim-mismatch: all $(PYTHON)
	$(PYTHON) scripts/trim_characterise.py --mismatch 40 --workers $(JOBS)

# refresh the committed netlists and LEF after a change of layout or description
views: all
	for b in $(BLOCKS); do cp build/$$b/$$b.spice build/$$b/$$b.lef views/; done
	for s in $(SCHEMATICS); do cp build/$$s/$$s.spice views/; done
	for r in $(ROWS); do cp build/squaring_reciprocal/$$r.spice build/squaring_reciprocal/$$r.lef views/; done

# rewrite the step bench's deck after a change of its step list
step-deck:
	python3 benches/squaring_reciprocal/step_deck.py --write

# rewrite the transfer bench's deck and mismatch.sp's grid tables after a change of the netlist or the grid
transfer-deck:
	python3 benches/squaring_reciprocal/transfer_deck.py --write

# copy the locked specification; the pending list is the project's own
lock:
	rsync -rl --exclude pending $(LOCK_SOURCE)/ .

signoff: all
	signoff run signoff/squaring_reciprocal.toml

clean:
	rm -rf build
