CARGO ?= cargo
EMESIZER := target/release/emesizer
SPEC := specs/dac11.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all program views test rust-test signoff bench clean

all: views

program:
	$(CARGO) build --release --locked

views: program
	$(EMESIZER) build $(SPEC)

rust-test:
	$(CARGO) test --release --locked

signoff: views
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

test: views rust-test signoff

bench:
	$(CARGO) run --release --locked --example linearity_benchmark

clean:
	rm -rf build
