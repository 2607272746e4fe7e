# ---------------------------------------------------------------------------
# Makefile    views, tests and sign-off of spoolsizer
# ---------------------------------------------------------------------------

CARGO      ?= cargo
SPOOLSIZER := target/release/spoolsizer
SOURCES    := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: views test signoff clean

$(SPOOLSIZER): $(SOURCES)
	$(CARGO) build --release --locked

# committed SPICE and LEF, and build/gds
views: $(SPOOLSIZER)
	$(SPOOLSIZER) views

# unit tests, fresh views beside the committed ones, then sign-off whole
test: $(SPOOLSIZER)
	$(CARGO) test --release --locked
	$(MAKE) signoff

signoff: $(SPOOLSIZER)
	rm -rf build/views
	$(SPOOLSIZER) views --out build/views
	signoff run signoff/spoolsizer.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build target
