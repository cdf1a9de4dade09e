# LNA build and checks

BENCHES := sp noise large supply power iip3 budget
CONFIGS := signoff/lna.toml

.PHONY: all netlist results gopt budget test check clean

all: results

# Netlist the leaves
netlist:
	bash scripts/netlist.sh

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

clean:
	rm -rf build
