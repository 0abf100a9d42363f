# Builds every view of the Haivolt macro from source into build/.

CELLS     := flip_switch flip_end rectifier polarity vout_monitor bias
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
PYTHON_EXE ?= $(PYTHON)
NETLISTS  := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists logic osdi layout layout-picture logic-bench test harvest review-runs crossed flip-mismatch flip-mismatch-trip sweeps flip-curves bias-curve clean

all: netlists logic layout osdi build/tests/tb_model_power.vvp

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1)
	@! grep -Eq '\bnet[0-9]+\b' $@ || (echo "$@ has an unconnected pin (netN)"; exit 1)

# BENCH DEVICES
# Verilog-A helpers of the benches, compiled for ngspice; signoff loads them ([spice] osdi).
OSDI := build/osdi/step_bound.osdi

osdi: $(OSDI)

build/osdi/%.osdi: benches/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@ > build/osdi/$*.log 2>&1 || (cat build/osdi/$*.log; rm -f $@; exit 1)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/flip_switch.gds

build/layout/flip_switch.gds: layout/flip_switch.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1
	@! grep -q '^Error' build/layout/magic.log || (grep '^Error' build/layout/magic.log; rm -f $@; exit 1)
	@test -f $@ || (tail build/layout/magic.log; exit 1)

layout-picture: doc/flip_switch_layout.png

doc/flip_switch_layout.png: build/layout/flip_switch.gds scripts/layout_picture.py
	$(PYTHON_EXE) scripts/layout_picture.py $< $@

# LOGIC
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RTL     := rtl/harvest_ctrl.sv

logic: build/logic/harvest_cosim.so build/logic/harvest_cosim_warm.so build/logic/buildup_timing.so \
    build/logic/harvest_ctrl.spice

# Each co-simulation shell is compiled by Verilator through ngspice's vlnggen. COSIM_<shell> lists
# the sources that it holds besides its own file: the warm start wraps the plain shell.
COSIM_harvest_cosim      := $(RTL)
COSIM_harvest_cosim_warm := benches/cosim/harvest_cosim.v $(RTL)
COSIM_buildup_timing     :=

.SECONDEXPANSION:
build/logic/%.so: benches/cosim/%.v $$(COSIM_$$*)
	@mkdir -p build/logic
	rm -rf build/logic/$*_obj_dir
	cd build/logic && ngspice vlnggen -- --top-module $* \
	    $(addprefix $(CURDIR)/,$< $(COSIM_$*)) > vlnggen_$*.log 2>&1
	@test -f $@ || (cat build/logic/vlnggen_$*.log; exit 1)

build/logic/tt.lib:
	@mkdir -p build/logic
	cp $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/logic/harvest_ctrl_gates.v: logic/synth.ys $(RTL) build/logic/tt.lib
	cd logic && TMPDIR=/tmp yosys -q -l ../build/logic/synth.log synth.ys

build/logic/harvest_ctrl_gates.cdl: logic/write_cdl.tcl build/logic/harvest_ctrl_gates.v
	cd logic && openroad -exit -no_init write_cdl.tcl > ../build/logic/cdl.log 2>&1

build/logic/harvest_ctrl.spice: build/logic/harvest_ctrl_gates.cdl scripts/cdl_to_spice.py
	$(PYTHON) scripts/cdl_to_spice.py $< $@ harvest_ctrl

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

# TESTS
# The measurement tests, then the whole sign-off of every configuration; signoff/pending
# lists what is not met yet.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, so that one fills the cores that the other's long runs leave idle.
# Each runs as many simulations at once as signoff's -j gives it, from the machine's core count. The
# drawn cell's eight short flip runs take a quarter of the cores beside the macro's, which takes one
# more than the cores: signoff gives each of its three planted faults a third of that, and on 8 cores
# the detector fault's four model runs then finish three at a time beside the one at tt.
CORES := $(shell nproc)
JOBS_flip_switch := $(shell echo $$(( $(CORES) / 4 > 0 ? $(CORES) / 4 : 1 )))
JOBS_haivolt     := $(shell echo $$(( $(CORES) + 1 )))
config_name = $(basename $(notdir $(1)))
config_jobs = $(or $(JOBS_$(call config_name,$(1))),$(CORES))

# The commit that a record outside CI was made on, for its first line
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')

test: setup all
	$(PYTHON) -m pytest -q tests
	$(foreach config,$(CONFIGS), \
	    (signoff run -j $(call config_jobs,$(config)) $(config) > build/$(call config_name,$(config)).signoff.log 2>&1; \
	     echo $$? > build/$(call config_name,$(config)).signoff.status) & ) wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
	    [ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# MAIN JOB
# The harvest bench at the typical corner, with a plot of its waveforms.
harvest: setup all
	signoff sim signoff/haivolt.toml harvest --corner tt
	$(PYTHON) scripts/plot_harvest.py build/signoff/haivolt.sim.harvest/spec/harvest/tt/harvest.data doc/harvest_tt.png \
	    "Harvest bench at tt, extracted switch matrix, 1 V amplitude into 3.3 V"

# REVIEW RUNS
# Mode changes of the whole macro at the typical corner, too long for CI. The results, failures
# too, are recorded in doc/review_runs.txt. `make review-runs REVIEW_RUNS="reset_in_flip"` runs only
# the runs named and replaces only their records, each under the commit it ran on.
REVIEW_RUNS := start_low amplitude_step full_while_harvesting reset_while_harvesting reset_in_flip

review-runs: all
	@mkdir -p build/review
	@echo "$(RECORD_COMMIT)" > build/review/commit
	for run in $(REVIEW_RUNS); do \
	    signoff sim signoff/haivolt.toml review_$$run --corner tt -j 1 --out build/review/$$run \
	        > build/review/$$run.txt 2>&1 & \
	done; wait
	$(PYTHON) scripts/scenario.py record doc/review_runs.txt "$$(cat build/review/commit)" \
	    $(REVIEW_RUNS:%=build/review/%.txt)

# CROSSED CORNERS
# Each block's shortest bench on nominal parts where process, supply, temperature and passives pull
# apart, outside CI. The results, failures too, are recorded in doc/crossed_corners.txt.
CROSSINGS       := sf_cold fs_hot ff_hot_low ss_cold_high ss_hot_low_rc ff_cold_high_rc
CROSSED_BENCHES := flip rectifier polarity hysteresis bias

crossed: all
	@mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSINGS); do \
	    signoff sim corners/crossed.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out build/crossed/$$bench.$$corner > build/crossed/$$bench.$$corner.txt 2>&1 & \
	done; wait; done
	@echo "# Written by make crossed: signoff sim corners/crossed.toml BENCH --corner CROSSING --samples 0." > doc/crossed_corners.txt
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSINGS); do \
	    echo "## $$bench at $$corner" >> doc/crossed_corners.txt; \
	    grep -v '^Not a sign-off' build/crossed/$$bench.$$corner.txt >> doc/crossed_corners.txt; \
	done; done

# FLIP MISMATCH
# The flip bench's thirty mismatch samples, with the flip from 0.2 V, at the corners and cell voltages
# that CI leaves out, and in the drawn cell's configuration at tt and 3.0 V (signoff/record), outside CI
# (about 280 CPU-minutes). The results, failures too, are recorded in doc/flip_mismatch.txt, with each
# sample's closures, efficiency and pin extremes for every flip.
MISMATCH_POINTS := ss_cold:3.0 ss_cold:3.6 ss_hot:3.0 ss_hot:3.6 ff_hot:3.0 ff_hot:3.6 tt:3.6
MISMATCH_SIM = signoff sim $(1) flip --at tiny_flip=1 --samples 30 -j $(CORES)

flip-mismatch: all
	@mkdir -p build/flip_mismatch
	@echo "$(RECORD_COMMIT)" > build/flip_mismatch/commit
	-$(call MISMATCH_SIM,signoff/haivolt.toml) --corner ss_cold,ss_hot,ff_hot --at vcell=3.0,3.6 \
	    --out build/flip_mismatch/corners > build/flip_mismatch/corners.txt 2>&1
	-$(call MISMATCH_SIM,signoff/haivolt.toml) --corner tt --at vcell=3.6 \
	    --out build/flip_mismatch/tt > build/flip_mismatch/tt.txt 2>&1
	-$(call MISMATCH_SIM,signoff/record/flip_switch_mismatch.toml) --corner tt --at vcell=3.0 \
	    --out build/flip_mismatch/drawn > build/flip_mismatch/drawn.txt 2>&1
	@echo "# Written by make flip-mismatch: signoff sim signoff/haivolt.toml flip --samples 30 --at tiny_flip=1 at ss_cold, ss_hot and ff_hot (3.0 and 3.6 V) and tt (3.6 V), and signoff sim signoff/record/flip_switch_mismatch.toml flip --samples 30 --at tiny_flip=1 at tt (3.0 V), on commit $$(cat build/flip_mismatch/commit)." > doc/flip_mismatch.txt
	@echo "# The macro's configuration" >> doc/flip_mismatch.txt
	cat build/flip_mismatch/corners.txt build/flip_mismatch/tt.txt >> doc/flip_mismatch.txt
	$(PYTHON) scripts/flip_mismatch.py build/flip_mismatch/corners build/flip_mismatch/tt \
	    $(MISMATCH_POINTS:%=--point %) --samples 30 >> doc/flip_mismatch.txt
	@echo "# The drawn cell's configuration" >> doc/flip_mismatch.txt
	cat build/flip_mismatch/drawn.txt >> doc/flip_mismatch.txt
	$(PYTHON) scripts/flip_mismatch.py build/flip_mismatch/drawn --point tt:3.0 --samples 30 >> doc/flip_mismatch.txt

# DETECTOR SPREAD
# The detectors' trip points over thirty mismatch samples at the two points where the record of
# `make flip-mismatch` printed the widest spreads, ss_cold and ff_hot at 3.6 V, outside CI (about
# 110 CPU-minutes), recorded in doc/flip_mismatch_trip.txt.
flip-mismatch-trip: all
	@mkdir -p build/flip_mismatch_trip
	@echo "$(RECORD_COMMIT)" > build/flip_mismatch_trip/commit
	-signoff sim signoff/haivolt.toml flip --corner ss_cold,ff_hot --at vcell=3.6 --samples 30 -j $(CORES) \
	    --out build/flip_mismatch_trip/corners > build/flip_mismatch_trip/corners.txt 2>&1
	@echo "# Written by make flip-mismatch-trip: signoff sim signoff/haivolt.toml flip --samples 30 at ss_cold and ff_hot (3.6 V), on commit $$(cat build/flip_mismatch_trip/commit)." > doc/flip_mismatch_trip.txt
	cat build/flip_mismatch_trip/corners.txt >> doc/flip_mismatch_trip.txt

# MODEL SWEEPS
# The real-number model over amplitude, cell voltage, flip efficiency, period and build-up, with the
# transistor figures of a sign-off run beside it. Outside CI.
VALUES ?= build/signoff/haivolt/spec/values.csv

sweeps: setup build/tests/tb_model_power.vvp
	$(PYTHON) scripts/model_sweeps.py $(VALUES)

# FLIP CURVES
# The flip bench at every corner and cell voltage, schematic and extracted, for the datasheet. It
# takes about 60 CPU-minutes, so it stays outside CI.
flip-curves: setup all
	$(PYTHON) scripts/flip_curves.py

# BIAS START-UP CURVE
# The bias bench at its slowest corner, for the datasheet's start-up and restart plot.
bias-curve: setup all
	signoff sim signoff/haivolt.toml bias --corner ss_cold
	$(PYTHON) scripts/plot_bias.py build/signoff/haivolt.sim.bias/spec/bias/ss_cold/bias.data \
	    doc/curves/bias_ss_cold.png "Bias bench at ss_cold (schematic): output current at the monitor's IB pin"

# LOGIC BENCH ON THE MODEL
MODEL := model/haivolt_model.sv

build/tests/tb_sequence.vvp: tests/logic/tb_sequence.sv $(RTL) $(MODEL)
	@mkdir -p build/tests
	iverilog -g2012 -o $@ $(RTL) $(MODEL) $<

build/tests/tb_reset.vvp: tests/logic/tb_reset.sv $(RTL)
	@mkdir -p build/tests
	iverilog -g2012 -o $@ $(RTL) $<

build/tests/tb_model_power.vvp: model/tb_model_power.sv $(RTL) $(MODEL)
	@mkdir -p build/tests
	iverilog -g2012 -o $@ $(RTL) $(MODEL) $<

logic-bench: build/tests/tb_sequence.vvp build/tests/tb_reset.vvp
	vvp -n build/tests/tb_sequence.vvp
	vvp -n build/tests/tb_reset.vvp

clean:
	rm -rf build
