# ---------------------------------------------------------------------------
# Makefile    tables, sizing, views, tests and sign-off of spoolsizer
# ---------------------------------------------------------------------------

# defaults for a plain login shell, where neither cargo nor the kit is set up
export RUSTUP_HOME ?= /root/.rustup
export PDK_ROOT    ?= /opt/pdk
export PDK         ?= sky130A
export PATH        := $(PATH):/root/.cargo/bin

CARGO      ?= cargo
SPOOLSIZER := target/release/spoolsizer
JOBS       ?=
TARGET     := --inductance 9.5u --capacitance 2p --band 1meg,10meg --block sizing/active_inductor.toml
TABLES     := build/tables/passives.table
SOURCES    := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: tables sizing trim views model-check test signoff passives bias-study clean

$(SPOOLSIZER): $(SOURCES)
	$(CARGO) build --release --locked

# committed SPICE and LEF of every cell, and gds/
views: $(SPOOLSIZER)
	$(SPOOLSIZER) views

# transistor and passive tables from ngspice, at most JOBS runs at once if set
tables: $(TABLES)

$(TABLES): $(SPOOLSIZER)
	$(SPOOLSIZER) characterize --out build/tables$(if $(JOBS), --jobs $(JOBS))

# the core's sizes for the block's target, into the committed sizing/
sizing: $(TABLES)
	$(SPOOLSIZER) size $(TARGET)

# the bias trim table for the benches and the datasheet
trim: $(TABLES)
	$(SPOOLSIZER) trim --doc doc/constant_gm_bias.rst

# predicted impedance and poles of the sized core against ngspice, at tt,
# ss_cold and ff_hot; a miss passes only while its row is pending
model-check: $(SPOOLSIZER)
	$(SPOOLSIZER) predict --corners tt,ss_cold,ff_hot --pending signoff/pending

# unit tests, fresh tables, sizes, trim table and views beside the committed
# ones, the model check, then sign-off whole
test: $(SPOOLSIZER)
	$(CARGO) test --release --locked
	rm -rf build/tables build/sizing build/trim
	$(MAKE) tables
	$(SPOOLSIZER) size $(TARGET) --out build/sizing
	$(SPOOLSIZER) trim --include build/trim/trim_table.inc --run build/trim/run
	$(MAKE) model-check
	$(MAKE) signoff

signoff: $(SPOOLSIZER)
	rm -rf build/views
	$(SPOOLSIZER) views --out build/views
	signoff run signoff/spoolsizer.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# bias_gm with the resistor TC of libs.tech/ngspice, outside sign-off
bias-study:
	sh bench/bias_tc_study.sh

# C1 and Rz of the core at tt, 27 C
passives:
	ngspice -b bench/passives.sp

clean:
	rm -rf build target gds
