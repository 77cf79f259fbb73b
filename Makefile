# tonpump: build the sequencer's views and the drawn core, run the macro, run the tests and the sweeps

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
CELLS_SPICE:= $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON     ?= python3
CONFIG     := signoff/tonpump.toml
CONFIGS    := $(sort $(wildcard signoff/*.toml))
PYTHON_EXE ?= $(PYTHON)
RTL        := rtl/tonpump_seq.sv
# the sequencer cells' subcircuit port order (v2spice): the decks' Xseq* lines follow it
SEQ_PORTS  := clk pd above code2 code1 code0 bank park run sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ready banken
export TMPDIR ?= /tmp
# the wakeup run at typ, one core (the run-time table in the README)
RUN_MINUTES := 4

.PHONY: all rtl pydeps run test pytest signoff pending clean layout layout-png handover powerup crossings pdentry bank r11 vref clkstop

# The Python packages the project imports (numpy: measure; matplotlib: plot; pytest: tests; cocotb: the
# sequencer's bench), from PyPI when missing, so that `make run` and `make test` set themselves up on a fresh
# machine.
pydeps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest, cocotb" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest cocotb

all: rtl

# The sequencer as d_cosim runs it (Icarus) and as transistors: the cells that the stock flow (ORFS, flow/config.mk)
# places and routes, each in its own SPICE port order. All are build products, never committed.
rtl: build/rtl/tonpump_seq_cosim.vvp build/rtl/tonpump_seq_cells.spice build/rtl/stdcells.spice

# the kit's cells for the setpoint deck's second circuit (benches/seqcells.cir), which signoff does not supply
build/rtl/stdcells.spice: $(CELLS_SPICE)
	@mkdir -p $(@D)
	echo ".include $(CELLS_SPICE)" > $@

build/rtl/tonpump_seq_cosim.vvp: $(RTL) rtl/tonpump_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

FLOW_HOME  ?= /opt/orfs/flow
FLOW_WORK  := $(CURDIR)/build/flow
FLOW_FINAL := $(FLOW_WORK)/results/ihp-sg13g2/tonpump_seq/base
# the kit's cells whose SPICE holds no device (the fill cells)
EMPTY_CELLS = $(shell awk '/^\.subckt/ {n = $$2; c = 0; next} /^\.ends/ {if (n != "" && !c) print n; n = ""; next} \
  n != "" && /^[A-Za-z]/ {c++}' $(CELLS_SPICE))

# The flow's make is incremental only on the RTL: a changed configuration starts it afresh
$(FLOW_FINAL)/6_final.odb: $(RTL) flow/config.mk flow/tonpump_seq.sdc
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	  > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }

# Every placed cell with a device in the kit's SPICE, since each would be placed and leaks: the logic, the clock
# tree, CTS's dummy clock loads (their open outputs each on a net of its own, as v2spice wants every pin) and any
# decap, antenna or tap cell. The fill cells, empty subcircuits, are left out.
build/rtl/tonpump_seq_final.v: $(FLOW_FINAL)/6_final.odb
	@mkdir -p $(@D)
	printf '%s\n' 'read_db $<' 'set block [ord::get_db_block]' 'foreach term [$$block getITerms] {' \
	  '  if {[$$term getNet] eq "NULL" && [$$term isOutputSignal]} {' \
	  '    $$term connect [odb::dbNet_create $$block open_[[$$term getInst] getName]_[[$$term getMTerm] getName]] } }' \
	  'write_verilog -remove_cells {$(EMPTY_CELLS)} $@' > build/rtl/final_netlist.tcl
	openroad -no_init -no_splash -exit build/rtl/final_netlist.tcl > build/rtl/final_netlist.log 2>&1 \
	  || { cat build/rtl/final_netlist.log; exit 1; }

build/rtl/tonpump_seq_cells.spice: build/rtl/tonpump_seq_final.v tonpump/v2spice.py
	$(PYTHON) -m tonpump.v2spice $< $(CELLS_SPICE) tonpump_seq_cells $(SEQ_PORTS) > $@.tmp && mv $@.tmp $@

# The wake-up deck alone needs the sequencer's Icarus build, not the flow's cells
run: pydeps build/rtl/tonpump_seq_cosim.vvp layout
	@echo "make run: the drawn core (about 0.3 min), then the macro from PD falling at typical, code 2.0 V (about $(RUN_MINUTES) min on one core)"
	@mkdir -p build/run
	set -o pipefail; signoff sim sweeps/run.toml wakeup --corner typ --out build/run/sim | tee build/run/run.log
	$(PYTHON) -m tonpump.plot $$(ls build/run/sim/spec/wakeup/typ*/wakeup.raw | head -n 1) \
	  build/run/vout.png "tonpump: VOUT from PD falling, typ, code 2.0 V (make run)"

# The project's own test cases: a failing case is listed as missed and does not stop the run; a run that could
# not execute (collection error, crash, no test) does.
pytest: pydeps
	@mkdir -p build/test
	$(PYTHON) -m pytest -q -rf --junitxml=build/test/pytest.xml tests; rc=$$?; \
	  if [ $$rc -ne 0 ] && [ $$rc -ne 1 ]; then echo "pytest could not run (exit $$rc)"; exit $$rc; fi

# The pump, its clock drivers and the park block, drawn by one klayout.db script on the kit's PCells
# (KLayout's Python module from PyPI when the Python given has none)
layout:
	@$(PYTHON_EXE) -c "import pya" 2>/dev/null || \
	  $(PYTHON_EXE) -m pip install -q --disable-pip-version-check klayout
	$(PYTHON_EXE) layout/tonpump_layout.py build/layout

# the layout PNGs in doc/ (committed; written by the same script)
layout-png: layout
	$(PYTHON_EXE) layout/tonpump_layout.py build/layout --png

# Every configuration in signoff/ except the locked limits file (included by tonpump.toml), each run whole;
# the run goes on after a failed one and fails at the end
SIGNOFF_CONFIGS := $(filter-out signoff/tonpump.limits.toml,$(CONFIGS))
signoff: rtl layout
	@rc=0; for c in $(SIGNOFF_CONFIGS); do echo "==== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# Long sweeps, outside CI: each its own configuration in sweeps/, results recorded in doc/sweeps.md
handover: layout
	signoff run sweeps/handover.toml --out build/sweeps/handover
powerup: rtl layout
	signoff run sweeps/powerup.toml --out build/sweeps/powerup
crossings: rtl layout
	signoff run sweeps/crossings.toml --out build/sweeps/crossings
pdentry: rtl layout
	signoff run sweeps/pdentry.toml --out build/sweeps/pdentry
# the second bank's whole-macro rows (BANK = 1): wake-up peaks, ripple, supply current, BANK steps, 15 uA at slow
bank: rtl layout
	signoff run sweeps/bank.toml --out build/sweeps/bank
# design review R11: the mismatch row's spread decomposed, 30 seeds each at typ
r11: layout
	signoff sim sweeps/r11_full.toml mismatch --samples 30 --out build/sweeps/r11/full
	signoff sim sweeps/r11_nodiv.toml mismatch_nodiv --samples 30 --out build/sweeps/r11/nodiv
	signoff sim sweeps/r11_comp_dac.toml comp_dac --samples 30 --out build/sweeps/r11/comp_dac
	signoff sim sweeps/r11_comp.toml comp --samples 30 --out build/sweeps/r11/comp

# CLK held low and held high after READY (R17), code 2.2 V, typical: what the output does when CLK stops
clkstop: rtl layout
	signoff run sweeps/clkstop.toml -j 2 --out build/sweeps/clkstop

# VREF's source requirement (the datasheet's pin table): trip error against source resistance and decoupling
vref:
	signoff run sweeps/vref.toml --out build/sweeps/vref

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: pydeps rtl layout pytest
	@TIMEFORMAT='---- signoff: %0R s wall, %0U s user + %0S s system CPU (simulation time, part 1) ----'; \
	  time $(MAKE) --no-print-directory signoff; rc=$$?; \
	  echo "---- run time of each bench (each simulation single-threaded) ----"; \
	  $(PYTHON) -m tonpump.runtimes $(patsubst signoff/%.toml,build/signoff/%,$(SIGNOFF_CONFIGS)) || rc=1; \
	  echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; \
	  $(PYTHON) -m tonpump.missed build/test/pytest.xml || rc=1; \
	  exit $$rc

clean:
	rm -rf build
