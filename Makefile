# =============================================================================
# Makefile      netlists, RTL, simulations and checks of bpdsm
# =============================================================================

CELLS   := input_gm resonator coupling_hpf summer comparator dac clock_rx bias level_shift
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS  = $(wildcard signoff/*.toml)

.PHONY: all deps netlists rtl sim sequencer flow pictures check test latchup costs clean

all: netlists rtl

# -----------------------------------------------------------------------------
# Python packages that the benches, model and tests import
# -----------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Leaf-cell netlists
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem can exit 0 without a netlist when HOME has no .xschem, so the file is checked
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@grep -q '^.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

# -----------------------------------------------------------------------------
# Sequencer RTL for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/wake_seq_cosim.so

# Verilated into the shared library that d_cosim loads. The Icarus co-simulation lost
# single output changes at random (design notes, section 10.8). vlnggen exits 0
# after a failed compile, so the library is checked.
build/rtl/wake_seq_cosim.so: rtl/wake_seq.sv benches/wake_seq_cosim.v
	@rm -rf build/rtl/cosim $@
	@mkdir -p build/rtl/cosim
	cp rtl/wake_seq.sv benches/wake_seq_cosim.v build/rtl/cosim/
	cd build/rtl/cosim && ngspice vlnggen wake_seq_cosim.v wake_seq.sv >vlnggen.log 2>&1
	@test -s build/rtl/cosim/wake_seq_cosim.so || (echo "vlnggen wrote no library; see build/rtl/cosim/vlnggen.log"; exit 1)
	mv build/rtl/cosim/wake_seq_cosim.so $@

# -----------------------------------------------------------------------------
# Sequencer bench, reset test and OpenROAD flow
# -----------------------------------------------------------------------------
sequencer:
	$(PYTHON) benches/sequencer.py

flow:
	$(PYTHON) benches/flow.py

# -----------------------------------------------------------------------------
# Whole circuit at typical, with plots
# -----------------------------------------------------------------------------
# signoff sim exits 1 when a row is missed, so its status is not taken: the plots
# are drawn whatever the rows say, and only a run that measured nothing fails.
SIM_RUN = build/signoff/bpdsm.sim.loop/spec/loop/tt
SIM_LOG = build/sim_loop_tt.txt

sim: deps all
	@echo "make sim: trim search, full scale and the whole circuit from power-up at tt"
	@echo "          (loop bench, one ngspice process, 30 to 40 minutes), then doc/plots"
	-signoff sim signoff/bpdsm.toml loop --corner tt 2>&1 | tee $(SIM_LOG)
	$(PYTHON) -m bpdsm.plots loop $(SIM_RUN) doc/plots
	@! grep -q "not measured" $(SIM_LOG) || (echo "make sim: the loop bench measured nothing"; exit 1)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

# The kit's deck flags an N+ Activ shape only when no part of it is near a tie;
# this measures every part of it against the same rule, LU.b (bpdsm/latchup.py).
latchup: deps all
	$(PYTHON) -m bpdsm.latchup $(DRAWN:%=build/gds/%.gds)

check: deps all test latchup
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# CPU time of the command benches' ngspice runs in the last check
costs:
	$(PYTHON) -m bpdsm.costs build/signoff

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Behavioural model sweeps and plots
# -----------------------------------------------------------------------------
# MODEL_ARGS takes --json FILE and name=value pairs; without them the design values run
MODEL_ARGS ?=
MODEL_JSON ?= build/model/design.json
MODEL       = OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m bpdsm.sweeps

.PHONY: model-q80 model-offset model-delay model-plots

model-q80:
	$(MODEL) q80 $(MODEL_ARGS)

model-offset:
	$(MODEL) offset $(MODEL_ARGS)

model-delay:
	$(MODEL) delay $(MODEL_ARGS)

model-plots: $(MODEL_JSON)
	$(MODEL) plots --json $(MODEL_JSON) doc/plots

build/model/design.json: bpdsm/model.py
	$(MODEL) design $@

# -----------------------------------------------------------------------------
# Datasheet plots at typical
# -----------------------------------------------------------------------------
# The plots are drawn from the tt run folders of a finished signoff run, by default
# that of make check. datasheet-runs makes such folders with the four benches alone.
PLOT_SPEC ?= build/signoff/bpdsm/spec

.PHONY: datasheet-runs datasheet-plots

datasheet-runs: all
	-signoff sim signoff/bpdsm.toml resonator dac loop model --corner tt --samples 0 \
	    --out build/signoff/plots

datasheet-plots: pictures
	$(PYTHON) -m bpdsm.plots resonator $(PLOT_SPEC)/resonator/tt doc/plots
	$(PYTHON) -m bpdsm.plots dac $(PLOT_SPEC)/dac/tt doc/plots
	$(PYTHON) -m bpdsm.plots loop $(PLOT_SPEC)/loop/tt doc/plots
	$(MAKE) model-plots MODEL_JSON=$(PLOT_SPEC)/model/tt/parameters.json

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------
# The models configuration simulates the extracted cells, so all builds them.
# Magic exits 0 after a failed script, so each GDS is checked.
DRAWN   = comparator dac
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || (echo "magic wrote no $@; see build/gds/$*.log"; exit 1)

layout/%.png: build/gds/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

pictures: $(DRAWN:%=layout/%.png)
