CARGO ?= cargo
EMESIZER := target/release/emesizer
SPEC := specs/dac11.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT ?= klayout
MATRIX_GDS ?= build/gds/dac_matrix.gds
MATRIX_PICTURE ?= build/pictures/dac_matrix.png
CELLS := dac_bias dac_cell dac_binary dac_matrix
VIEWS_MANIFEST := build/bias/inputs.sha256
VIEW_FILES := $(CELLS:%=build/spice/%.spice) $(CELLS:%=build/gds/%.gds) build/benches/dc.sp build/benches/match.sp build/bias/bias.md

.PHONY: all program fit gmid sizing views picture proof test rust-test signoff names warm bench clean

all: views picture

program:
	$(CARGO) build --release --locked

fit: program
	$(EMESIZER) fit

gmid: program
	$(EMESIZER) gmid

sizing: fit gmid build/sizing/dac11.toml

# the sizing reruns only when the specification, the fit, the gm/ID tables or the program changed
build/sizing/dac11.toml: $(SPEC) build/fit/pelgrom.toml build/gmid/nmos.csv build/gmid/pmos.csv $(EMESIZER)
	$(EMESIZER) size $(SPEC)

views: sizing $(VIEWS_MANIFEST) $(VIEW_FILES)

# emesizer build keeps the views when the hash of its inputs is unchanged, so the manifest is touched to say they are current
$(VIEWS_MANIFEST): $(SPEC) build/sizing/dac11.toml $(EMESIZER)
	$(EMESIZER) build $(SPEC)
	touch $@

# a view file changes only when the views are built again; one that is missing makes the build check them all
$(VIEW_FILES): $(VIEWS_MANIFEST)
	@test -f $@ || { echo "$(EMESIZER) build $(SPEC)"; $(EMESIZER) build $(SPEC); }

picture: $(MATRIX_PICTURE)

$(MATRIX_PICTURE): $(MATRIX_GDS) scripts/render_layout.py
	$(KLAYOUT) -b -r scripts/render_layout.py -rd gds=$(MATRIX_GDS) -rd png=$(MATRIX_PICTURE)

proof: fit
	$(EMESIZER) proof

rust-test:
	$(CARGO) test --release --locked

signoff: views
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

# every labelled source and switch node of the matrix must survive extraction
names: signoff
	$(EMESIZER) check-names build/signoff/dac_matrix/netlists/dac_matrix.spice

# the warm-started op of each reference's state must reproduce its cold op on the netlist that signoff extracted
warm: signoff
	$(EMESIZER) check-warm tests/cases/warm/reference.txt build/signoff/dac_matrix/netlists/dac_matrix.spice
	$(EMESIZER) check-warm tests/cases/warm/sample.txt build/signoff/dac_matrix/netlists/dac_matrix.spice

test: views rust-test proof signoff names warm

bench:
	$(CARGO) run --release --locked --example linearity_benchmark
	$(CARGO) run --release --locked --example mc_benchmark

clean:
	rm -rf build
