# LNA build and checks

BENCHES := sp noise large supply power iip3 budget bypass bypass_large mode_cost modes
MIX_BENCHES := mix_sp mix_servo mix_conv mix_large mix_noise mix_power mix_off mix_iq
CONFIGS := signoff/lna_core.toml signoff/lna_mode.toml signoff/lna.toml signoff/mix.toml

.PHONY: all netlist layout layout-png results gopt budget crossings test check clean bypass-sweep

all: results

# Netlist the leaves
netlist:
	bash scripts/netlist.sh

# Draw the core and lna_mode: kit transistors, Magic, then EXTBlock on rppd
# lna_mode's isolbox is beyond Magic's extraction, so its netlist is the project's
layout:
	mkdir -p build/gds
	for nx in 1 8 10; do \
	  NX=$$nx OUT=build/gds/npn13G2_nx$$nx.gds $$PYTHON_EXE scripts/make_npn.py || exit 1; \
	done
	rm -f build/gds/lna_core_magic.gds build/gds/lna_core.gds
	NPN_DIR=build/gds LAYOUT_OUT=build/gds/lna_core_magic.gds magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl \
	  </dev/null >build/gds/magic.log 2>&1
	@test -s build/gds/lna_core_magic.gds || { tail -20 build/gds/magic.log; echo "magic wrote no layout"; exit 1; }
	@grep -i "^error" build/gds/magic.log && { echo "magic reported errors, see build/gds/magic.log"; exit 1; } || true
	$$PYTHON_EXE scripts/add_extblock.py build/gds/lna_core_magic.gds build/gds/lna_core.gds
	for ng in 2 4 16 20; do \
	  PCELL=nmos NAME=nmos_ng$$ng OUT=build/gds/nmos_ng$$ng.gds PARAMS="w=$$((5 * ng))u l=0.13u ng=$$ng" \
	    $$PYTHON_EXE scripts/make_mos.py || exit 1; \
	done
	PCELL=isolbox NAME=isolbox_30 OUT=build/gds/isolbox_30.gds PARAMS="w=30u l=30u cont_ring=O" \
	  $$PYTHON_EXE scripts/make_mos.py
	rm -f build/gds/lna_mode_magic.gds build/gds/lna_mode.gds
	CELL_DIR=build/gds LAYOUT_OUT=build/gds/lna_mode_magic.gds magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_mode.tcl \
	  </dev/null >build/gds/magic_mode.log 2>&1
	@test -s build/gds/lna_mode_magic.gds || { tail -20 build/gds/magic_mode.log; echo "magic wrote no layout of lna_mode"; exit 1; }
	@grep -i "^error" build/gds/magic_mode.log && { echo "magic reported errors, see build/gds/magic_mode.log"; exit 1; } || true
	$$PYTHON_EXE scripts/add_extblock.py build/gds/lna_mode_magic.gds build/gds/lna_mode.gds
	rm -f build/pex/lna_mode.spice
	LAYOUT_IN=build/gds/lna_mode.gds NETLIST_OUT=build/pex/lna_mode.spice magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/extract_mode.tcl \
	  </dev/null >build/gds/extract_mode.log 2>&1
	@test -s build/pex/lna_mode.spice || { tail -20 build/gds/extract_mode.log; echo "no extraction of lna_mode"; exit 1; }

# Draw the layout picture of the datasheet
layout-png: layout flow
	$$PYTHON_EXE scripts/layout_png.py build/gds/lna_core.gds doc/lna_core_layout.png 900
	$$PYTHON_EXE scripts/layout_png.py build/gds/lna_mode.gds doc/lna_mode_layout.png 900
	$$PYTHON_EXE scripts/layout_png.py build/gds/lna_ctrl.gds doc/lna_ctrl_layout.png 500

# Run every bench at tt
results: netlist layout ctrl
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/lna.toml $$bench --corner tt || exit 1; \
	done
	@for bench in $(MIX_BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/mix.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Size Q1 by its noise parameters
gopt:
	tclsh scripts/gopt.tcl

# Hold the plan's budgets at every corner
budget: netlist layout ctrl
	tclsh scripts/budget.tcl

# Run the short benches once at the crossing corners, outside CI
crossings: netlist layout
	signoff sim crossings/lna.toml sp noise large supply power bypass --samples 0 \
	  --corner fast_hot_low,fast_cold_low,slow_fast_passives,fast_slow_passives

# Sweep the bypass path's sizes at slow_hot, outside CI
bypass-sweep: netlist layout
	tclsh scripts/bypass_sweep.tcl

# Run the measurement tests
test:
	tclsh tests/all.tcl

# Run the tests and the sign-off
# The mixer's sign-off only needs its netlists, so it runs in the background
# from the start, beside the tests, the budgets and the amplifier's sign-off.
check: netlist layout ctrl
	@mkdir -p build/check
	@echo "== signoff run signoff/mix.toml, in the background"
	@signoff run signoff/mix.toml >build/check/mix.log 2>&1 & echo $$! >build/check/mix.pid
	@$(MAKE) --no-print-directory check-amplifier; status=$$?; \
	mix=$$(cat build/check/mix.pid); \
	while kill -0 $$mix 2>/dev/null; do sleep 10; done; \
	echo "== signoff run signoff/mix.toml"; cat build/check/mix.log; \
	test $$status -eq 0 && tail -n 1 build/check/mix.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

.PHONY: check-amplifier
check-amplifier: test rules budget
	@for config in signoff/lna_core.toml signoff/lna_mode.toml signoff/lna.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Check latch-up and wide-metal spacing on the drawn blocks, and lna_mode's isolbox
.PHONY: rules
rules: layout
	tclsh scripts/layout_rules.tcl build/gds/lna_core.gds lna_core
	tclsh scripts/layout_rules.tcl build/gds/lna_mode.gds lna_mode
	tclsh scripts/isolbox_check.tcl build/gds/lna_mode.gds build/rules/isolbox

.PHONY: datasheet datasheet-update

# Run the datasheet's runs and check its tables against them
# The extracted corner figures, IIP3 among them, come from the sign-off run
# of make check, so it is not repeated here.
datasheet:
	@test -f build/signoff/lna/report.json || { echo "build/signoff/lna holds no sign-off run: run make check first"; exit 1; }
	signoff sim signoff/lna.toml sp noise large --at vdd=1.08,1.2,1.32 --samples 0 --out build/datasheet/supply -j 6
	signoff sim signoff/lna.toml sp noise large supply power --schematic --samples 0 --out build/datasheet/schematic -j 6
	signoff sim signoff/lna.toml budget --at vdd=1.08 --samples 0 --out build/datasheet/compliance -j 6
	signoff sim signoff/lna.toml mode_cost --corner tt --out build/datasheet/mode_cost
	tclsh scripts/datasheet.tcl check

# Write the tables of the runs in build/datasheet into doc/datasheet.rst
datasheet-update:
	tclsh scripts/datasheet.tcl update

clean:
	rm -rf build

.PHONY: coils

# Sweep the coils' self-resonance at every corner on the extracted core, outside CI
coils: netlist layout
	tclsh scripts/coils.tcl

# Synthesise the gain step's sequencer onto the sg13g2 cells and type it for SPICE
.PHONY: ctrl
ctrl:
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log -p "tcl scripts/ctrl_synth.tcl build/ctrl"
	yosys -q -l build/ctrl/spice.log -p "tcl scripts/ctrl_spice_netlist.tcl build/ctrl/lna_ctrl.v lna_ctrl build/ctrl/lna_ctrl.spice"
	@tail -n 3 build/ctrl/stat.txt

# Place and route lna_ctrl on the stock flow, outside sign-off
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow tclsh benches/flow.tcl

# Check the mixer's noise estimate at tt with seeded generators in a transient, outside CI
# A missed limit still leaves the estimate's figures, so only their absence stops the run.
.PHONY: mix-noise-tran
mix-noise-tran: netlist
	rm -rf build/mix_noise_tran
	mkdir -p build/mix_noise_tran/tran
	signoff sim signoff/mix.toml mix_noise --corner tt -j 2 --out build/mix_noise_tran/estimate \
	  || test -s build/mix_noise_tran/estimate/spec/mix_noise/tt/post.log
	tclsh benches/post/mix_noise_tran.tcl size build/mix_noise_tran/estimate/spec/mix_noise/tt/post.log \
	  build/mix_noise_tran/tran
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/mix_noise_tran/tran/
	cd build/mix_noise_tran/tran && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/mix_noise_tran.sp \
	  >ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
	tclsh benches/post/mix_noise_tran.tcl build/mix_noise_tran/tran >build/mix_noise_tran/figures.txt
	@cat build/mix_noise_tran/figures.txt
