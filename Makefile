# Fresma build and checks

JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stage corners test signoff pending check clean

all: stage

# Simulate the whole stage at tt in both modes
stage:
	signoff sim signoff/fresma.toml settle_fast settle_slow --corner tt --out build/sim/stage -j $(JOBS)

# Simulate every bench at every corner, outside sign-off
corners:
	signoff sim signoff/fresma.toml settle_fast settle_slow opamp_gain loop_pm reset_pm clocks switch_ron opamp_op --out build/sim/corners -j $(JOBS)

# Run the netlist tests
test:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Print the open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf build
