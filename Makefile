# ---------------------------------------------------------------------------
# Makefile    views, tests and sign-off of spoolsizer
# ---------------------------------------------------------------------------

# defaults for a plain login shell, where neither cargo nor the kit is set up
export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT    ?= /opt/pdk
export PDK         ?= sky130A
export PATH        := $(PATH):/root/.cargo/bin

CARGO      ?= cargo
SPOOLSIZER := target/release/spoolsizer
SOURCES    := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: views test signoff passives clean

$(SPOOLSIZER): $(SOURCES)
	$(CARGO) build --release --locked

# committed SPICE and LEF, and gds/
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

# C1 and Rz of the core at tt, 27 C
passives:
	ngspice -b bench/passives.sp

clean:
	rm -rf build target gds
