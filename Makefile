# Fresma build and checks

JOBS ?= $(shell nproc)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv stage corners crossings crossings_worst sweeps plots datasheet_tables test signoff pending check clean

all: stage

# Install the Python packages
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/installed

# Simulate the whole stage at tt in both modes
stage: layout venv
	@mkdir -p build/sim
	signoff sim signoff/fresma.toml settle_fast settle_slow --corner tt --samples 0 --out build/sim/stage -j $(JOBS) > build/sim/stage.log 2>&1; \
		code=$$?; cat build/sim/stage.log; bash benches/stage_status.sh build/sim/stage.log $$code

# Simulate every bench at every corner, outside sign-off
corners: layout venv
	signoff sim signoff/fresma.toml settle_fast settle_slow opamp_gain loop_pm reset_pm clocks switch_ron opamp_op --out build/sim/corners -j $(JOBS)

# Simulate every block's testbench at the crossing corners, outside CI, and tabulate them
crossings: layout venv
	rm -rf build/sim/crossings
	signoff sim benches/crossings.toml opamp_op opamp_gain loop_pm reset_pm clocks switch_ron settle_fast settle_slow noise --samples 0 --out build/sim/crossings -j $(JOBS) || echo "crossings: some rows miss, see the table"
	$(MAKE) crossings_worst
	$(PYTHON) benches/crossing_table.py build/sim/crossings/spec/values.csv --run "make crossings at commit $$(git rev-parse --short HEAD)" \
		--mismatch build/sim/crossings_mismatch/spec/values.csv --samples $(MISMATCH_SAMPLES) \
		$(foreach scale,$(WIRING_SCALES),--wiring $(scale) build/sim/wiring_$(scale)/spec/values.csv) > build/sim/crossings.rst
	mv build/sim/crossings.rst doc/crossings.rst

MISMATCH_SAMPLES := 10
WIRING_SCALES := 0.8 1.0 1.2

# Simulate settle_fast at its slowest crossing with mismatch, then at ss_hot and there with the wiring scaled
crossings_worst: venv
	$(PYTHON) benches/crossing_table.py build/sim/crossings/spec/values.csv --worst-crossing > build/sim/crossings/worst_crossing
	rm -rf build/sim/crossings_mismatch
	signoff sim benches/crossings.toml settle_fast --samples $(MISMATCH_SAMPLES) --corner $$(cat build/sim/crossings/worst_crossing) --out build/sim/crossings_mismatch -j $(JOBS) || echo "crossings_worst: some samples miss, see the table"
	signoff extract signoff/fresma.toml fresma_opamp
	@for scale in $(WIRING_SCALES); do \
		echo "== wiring scaled by $$scale"; \
		$(PYTHON) benches/scale_wiring.py build/extracted/fresma_opamp.spice build/wiring/fresma_opamp_c$$scale.spice $$scale || exit 1; \
		rm -rf build/sim/wiring_$$scale; \
		signoff sim benches/wiring_scaled.toml settle_fast -D scale=$$scale --corner ss_hot,$$(cat build/sim/crossings/worst_crossing) --samples 0 --out build/sim/wiring_$$scale -j $(JOBS) || echo "crossings_worst: settle_fast misses with the wiring scaled by $$scale, see the table"; \
	done

# Simulate the datasheet's curves at tt and ff_hot and draw them into doc/
plots: layout venv
	signoff sim signoff/fresma.toml settle_fast loop_pm reset_pm noise --corner tt,ff_hot --samples 0 --out build/sim/plots -j $(JOBS) || echo "plots: some rows miss, see above"
	$(PYTHON) benches/datasheet_plots.py build/sim/plots doc --worst ff_hot

# Sweep the model over the input range and clock rate at every corner, outside CI, and draw its plots
sweeps: layout venv
	signoff sim model/sweeps.toml model_sweep --samples 0 --out build/sim/sweeps -j $(JOBS) || echo "sweeps: some corners failed, see build/sim/sweeps"
	$(PYTHON) model/sweep_plots.py build/sim/sweeps doc

# Print how the output, the bias lines and the replica gate settle after each mode change, outside CI
mode_change_detail: layout venv
	signoff sim signoff/fresma.toml mode_change --at detail=1 --samples 0 --out build/sim/mode_change_detail -j $(JOBS) || echo "mode_change_detail: some rows miss, see above"

# Type the datasheet's result tables from the last sign-off run of signoff/fresma.toml
datasheet_tables: venv
	@test -n "$(RUN)" || { echo "datasheet_tables: name the run, for example RUN=\"the CI run at commit abc1234\"" >&2; exit 1; }
	$(PYTHON) benches/datasheet_tables.py build/signoff/fresma/spec/values.csv --run "$(RUN)" > doc/datasheet_tables.rst

# Run the netlist tests
test: venv
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, with the op-amp drawn first
signoff: layout venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Print the open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test pending signoff

.PHONY: ctrl layout layout_png mode_change_detail

# Run the controller through the flow and type its gate netlist into SPICE
ctrl: venv
	bash flow/ctrl_flow.sh
	$(PYTHON) flow/gates_to_spice.py

# Draw the op-amp into build/mag
layout:
	mkdir -p build/mag
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/fresma_opamp.tcl </dev/null

# Picture of the drawn op-amp
layout_png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/mag/fresma_opamp.gds doc/fresma_opamp_layout.png 800

clean:
	rm -rf build
