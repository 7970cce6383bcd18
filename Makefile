# =============================================================================
# Makefile      netlists, RTL, simulations and checks of bpdsm
# =============================================================================

CELLS   := input_gm resonator coupling_hpf summer comparator dac clock_rx bias level_shift
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS  = $(wildcard signoff/*.toml)

.PHONY: all netlists rtl sim check test clean

all: netlists rtl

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
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# -----------------------------------------------------------------------------
# Whole circuit at typical, with plots
# -----------------------------------------------------------------------------
# signoff sim exits 1 when a row is missed, so its status is not taken: the plots
# are drawn whatever the rows say, and only a run that measured nothing fails.
SIM_RUN = build/signoff/bpdsm.sim.loop/spec/loop/tt
SIM_LOG = build/sim_loop_tt.txt

sim: all
	@echo "make sim: trim search, full scale and the whole circuit from power-up at tt"
	@echo "          (loop bench, one ngspice process, 30 to 40 minutes), then doc/plots"
	-signoff sim signoff/bpdsm.toml loop --corner tt 2>&1 | tee $(SIM_LOG)
	$(PYTHON) -m bpdsm.plots $(SIM_RUN) doc/plots
	@! grep -q "not measured" $(SIM_LOG) || (echo "make sim: the loop bench measured nothing"; exit 1)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Layout of comparator
# -----------------------------------------------------------------------------
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Magic can stop on a script error without a non-zero exit, so the GDS is checked
build/gds/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl > build/gds/comparator.log 2>&1 </dev/null
	@test -s $@ || (echo "no GDS from layout/comparator.tcl, see build/gds/comparator.log"; exit 1)

layout/comparator.png: build/gds/comparator.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# signoff run on signoff/comparator.toml and signoff/bpdsm.toml reads this GDS
all: build/gds/comparator.gds
