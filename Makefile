# majpdac build, benches and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all deps netlist seq seq-bench flow layout extracted layout-png burst check test crossed psat-long \
  plots psat-frequency psat-frequency-plot evm-rate constellation ook-frequency ook-frequency-plot \
  wake-currents wake-currents-plot clean

all: deps netlist seq layout extracted

# Python packages, installed once per build folder
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# sequencer: Yosys to the kit's cells, then a transistor netlist of those cells
seq: build/netlist/majpdac_seq.spice

build/synth/majpdac_seq.json: rtl/majpdac_seq.sv flow/majpdac_seq_synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/majpdac_seq.log -c flow/majpdac_seq_synth.tcl

build/netlist/majpdac_seq.spice: build/synth/majpdac_seq.json flow/seq_spice.py
	@mkdir -p build/netlist
	$(PYTHON) flow/seq_spice.py

# self-checking sequencer testbench in Icarus
seq-bench:
	@mkdir -p build/sim
	iverilog -g2012 -o build/sim/majpdac_seq_tb.vvp rtl/majpdac_seq.sv rtl/majpdac_seq_tb.sv
	vvp -n build/sim/majpdac_seq_tb.vvp

# routed sequencer, slack at slow and fast, routing violations
flow:
	flow/seq_flow.sh

# pa_core layout: the kit's PCells for its resistors and MIM capacitors, then the
# Magic script in a scratch folder, because Magic reads back any .mag it finds.
# $(PYTHON_EXE) is the Python that has the klayout module.
PYTHON_EXE ?= python3
layout: build/layout/pa_core.gds

build/layout/pa_core_pcells.gds: layout/pcells.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/pcells.py $@

build/layout/pa_core.gds: layout/pa_core.tcl build/layout/pa_core_pcells.gds
	rm -f build/layout/*.mag build/layout/pa_core.gds
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/pa_core.tcl \
	  > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@if grep -q -e CLASH -e 'Error parsing' build/layout/magic.log; then \
	  grep -e CLASH -e Error build/layout/magic.log; rm -f $@; exit 1; fi
	@test -s $@

# The netlist that every bench simulates: Magic's extraction through signoff,
# with parallel MOS fingers merged and coupling capacitors under 0.1 fF dropped
# (layout/reduce.py says how much capacitance it kept)
extracted: build/extracted/pa_core_sim.spice

build/extracted/pa_core_sim.spice: build/layout/pa_core.gds build/netlist/pa_core.spice layout/reduce.py layout/extract.toml
	signoff extract layout/extract.toml pa_core
	$(PYTHON) layout/reduce.py build/extracted/pa_core.spice $@ 0.1e-15

# the drawn core for the README and the datasheet
layout-png: build/layout/pa_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/pa_core.gds doc/pa_core_layout.png

# Netlist from inside xschem/ so that the project's own symbols are found.
# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o ../build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $(notdir $<)
	@test -s $@

test: deps
	$(PYTHON) -m pytest -q tests

# the main job: the ten-symbol burst at the typical corner
burst: all
	signoff sim signoff/majpdac.toml burst --corner tt
	$(PYTHON) -m majpdac.plot build/signoff/majpdac.sim.burst/spec/burst/tt doc/burst_tt.png

# The configurations run side by side, so pa_core's four long pa_drive runs
# fill the cores that the macro's shorter benches leave idle.
check: all test
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$${entry#*:}.toml"; cat build/check/$${entry#*:}.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Records too long for CI, kept in doc/verification.rst with their failures.
# Each block's benches at the crossings of process, supply, temperature and
# passives that the locked corners leave out.
CROSSED_CORNERS := slow_cold_high,fast_hot_low,fast_cold_wcs,slow_hot_bcs
crossed: all
	signoff sim records/crossed.toml startup stab loops ook bpsk settle psat pae pdcur stress \
	  --corner $(CROSSED_CORNERS) --out build/signoff/crossed

# Psat and DC power after 26 ns of LO, five thermal time constants, against
# the 1.5 ns of the CI window
psat-long: all
	signoff sim signoff/majpdac.toml psat --corner tt,slow_cold,slow_hot,fast_cold \
	  --at lo_ns=26 --out build/signoff/psat_long

# Datasheet plots. Each simulating target runs its benches into its own folder
# under build/signoff and then calls its -plot target, which redraws from that
# folder alone. evm-rate and constellation simulate nothing.
PSAT_CORNERS := tt,slow_cold
OOK_CORNERS := tt,slow_cold,slow_hot,fast_cold

plots: psat-frequency ook-frequency wake-currents layout-png
	$(MAKE) --no-print-directory evm-rate constellation

# model bench at six LO frequencies into build/signoff/model_frequency; slow_cold has the least Psat
psat-frequency: all
	signoff sim signoff/majpdac.toml model --corner $(PSAT_CORNERS) \
	  --at flo=81e9,82e9,83e9,84e9,85e9,86e9 --out build/signoff/model_frequency
	$(MAKE) --no-print-directory psat-frequency-plot

# reads build/signoff/model_frequency, prints its Psat table
psat-frequency-plot: deps
	$(PYTHON) -m majpdac.figures psat-frequency build/signoff/model_frequency \
	  doc/psat_frequency.png --corners $(PSAT_CORNERS)

# record from the 84 GHz runs in build/signoff/model_frequency: link model EVM against symbol rate
evm-rate: deps
	$(PYTHON) -m majpdac.figures evm-rate build/signoff/model_frequency doc/evm_rate.png \
	  --corners $(PSAT_CORNERS)

# reads build/signoff/model_frequency (tt, 84 GHz) and build/signoff/majpdac.sim.burst (make burst)
constellation: deps
	$(PYTHON) -m majpdac.figures constellation build/signoff/model_frequency \
	  build/signoff/majpdac.sim.burst doc/constellation.png --corner tt

# ook bench at 81, 84 and 86 GHz into build/signoff/ook_frequency
ook-frequency: all
	signoff sim signoff/majpdac.toml ook --corner $(OOK_CORNERS) --out build/signoff/ook_frequency
	$(MAKE) --no-print-directory ook-frequency-plot

# reads build/signoff/ook_frequency/spec/values.csv
ook-frequency-plot: deps
	$(PYTHON) -m majpdac.figures ook-frequency build/signoff/ook_frequency doc/ook_frequency.png \
	  --corners $(OOK_CORNERS)

# wake bench at tt into build/signoff/wake_currents
wake-currents: all
	signoff sim signoff/majpdac.toml wake --corner tt --out build/signoff/wake_currents
	$(MAKE) --no-print-directory wake-currents-plot

# reads build/signoff/wake_currents/spec/wake/tt/wake.txt
wake-currents-plot: deps
	$(PYTHON) -m majpdac.figures wake-currents build/signoff/wake_currents doc/wake_currents.png \
	  --corner tt

clean:
	rm -rf build
