# LNA build and checks

BENCHES := sp noise large supply power iip3 budget
CONFIGS := signoff/lna.toml

.PHONY: all netlist layout results gopt budget test check clean

all: results

# Netlist the leaves
netlist:
	bash scripts/netlist.sh

# Draw the core: kit transistors, Magic, then EXTBlock on rppd
layout:
	mkdir -p build/gds
	for nx in 1 8 10; do \
	  NX=$$nx OUT=build/gds/npn13G2_nx$$nx.gds $$PYTHON_EXE scripts/make_npn.py || exit 1; \
	done
	NPN_DIR=build/gds LAYOUT_OUT=build/gds/lna_core_magic.gds magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl </dev/null
	$$PYTHON_EXE scripts/add_extblock.py build/gds/lna_core_magic.gds build/gds/lna_core.gds

# Run every bench at tt
results: netlist
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/lna.toml $$bench --corner tt || exit 1; \
	done

# Size Q1 by its noise parameters
gopt:
	tclsh scripts/gopt.tcl

# Hold the plan's budgets at every corner
budget: netlist
	tclsh scripts/budget.tcl

# Run the measurement tests
test:
	tclsh tests/all.tcl

# Run the tests and the sign-off
check: netlist test budget
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Check latch-up and wide-metal spacing on the drawn core
.PHONY: rules
rules:
	tclsh scripts/layout_rules.tcl build/gds/lna_core.gds lna_core

clean:
	rm -rf build
