# tonpump: build the sequencer's views, run the macro, run the tests.
#
#   make run    simulate the macro at typical (the wakeup deck, code 2.0 V) and plot VOUT from PD falling:
#               build/run/vout.png
#   make test   pytest, then every configuration in signoff/ run whole, then the pending list and the missed
#               test cases
#   make layout the drawn core (layout/tonpump_layout.py): build/layout/CELL.gds
#   make handover powerup crossings pdentry r11   the long sweeps outside CI (sweeps/*.toml), results in
#               build/sweeps/ and recorded in doc/sweeps.md
#
# PDK_ROOT comes from the environment (/opt/pdk on the project's machines).

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
LIB_TYP    := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE:= $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON     ?= python3
CONFIG     := signoff/tonpump.toml
CONFIGS    := $(sort $(wildcard signoff/*.toml))
PYTHON_EXE ?= $(PYTHON)
RTL        := rtl/tonpump_seq.sv
SEQ_PORTS  := clk pd above code2 code1 code0 park run sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ready
export TMPDIR ?= /tmp

.PHONY: all rtl pydeps run test pytest signoff pending clean layout layout-png handover powerup crossings pdentry r11

# The Python packages the project imports (numpy: measure; matplotlib: plot; pytest: tests), from PyPI when
# missing, so that `make run` and `make test` set themselves up on a fresh machine.
pydeps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

all: rtl

# The sequencer as d_cosim runs it (Icarus) and as transistors (a Yosys synthesis to sg13g2_stdcell, each cell
# in its own SPICE port order). Both are build products, never committed.
rtl: build/rtl/tonpump_seq_cosim.vvp build/rtl/tonpump_seq_cells.spice

build/rtl/tonpump_seq_cosim.vvp: $(RTL) rtl/tonpump_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/tonpump_seq_syn.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_liberty -lib $(LIB_TYP); read_verilog -sv $(RTL); \
	  synth -top tonpump_seq -flatten; dfflibmap -liberty $(LIB_TYP); abc -liberty $(LIB_TYP); \
	  opt_merge -share_all; opt_clean; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  tee -o build/rtl/synth_stat.txt stat -liberty $(LIB_TYP); write_verilog -noattr -noexpr $@"

build/rtl/tonpump_seq_cells.spice: build/rtl/tonpump_seq_syn.v tonpump/v2spice.py
	$(PYTHON) -m tonpump.v2spice $< $(CELLS_SPICE) tonpump_seq_cells $(SEQ_PORTS) > $@.tmp && mv $@.tmp $@

run: pydeps rtl layout
	@mkdir -p build/run
	set -o pipefail; signoff sim $(CONFIG) wakeup --corner typ --out build/run/sim | tee build/run/run.log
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
# design review R11: the mismatch row's spread decomposed, 30 seeds each at typ
r11: layout
	signoff sim sweeps/r11_full.toml mismatch --samples 30 --out build/sweeps/r11/full
	signoff sim sweeps/r11_nodiv.toml mismatch_nodiv --samples 30 --out build/sweeps/r11/nodiv
	signoff sim sweeps/r11_comp_dac.toml comp_dac --samples 30 --out build/sweeps/r11/comp_dac
	signoff sim sweeps/r11_comp.toml comp --samples 30 --out build/sweeps/r11/comp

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
