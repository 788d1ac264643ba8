PANLOOP := target/release/panloop
BLOCKS := loop_core
SOURCES := Cargo.toml $(wildcard Cargo.lock) $(shell find crates -name '*.rs' -o -name Cargo.toml)
LOCK_SOURCE ?= ../shared/lock

.PHONY: all test views lock signoff clean
.SECONDEXPANSION:

all: $(foreach b,$(BLOCKS),build/$(b)/$(b).gds)

$(PANLOOP): $(SOURCES)
	cargo build --release --locked
	touch $@

build/%.gds: $(PANLOOP) blocks/$$(notdir $$*).toml
	$(PANLOOP) block blocks/$(notdir $*).toml --out $(dir $@)

test:
	cargo test --release --locked

# refresh the committed netlists and LEF after a change of layout or description
views: all
	for b in $(BLOCKS); do cp build/$$b/$$b.spice build/$$b/$$b.lef views/; done

# copy the locked specification; the pending list is the project's own
lock:
	rsync -rl --exclude pending $(LOCK_SOURCE)/ .

signoff: all
	signoff run signoff/squaring_reciprocal.toml

clean:
	rm -rf build
