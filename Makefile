# roundstep-buck build and checks

CELLS := bias error_amp compensator ramp comparator delay_cell tap_line gate_sensor_high gate_sensor_low latch_interlock step_driver timing_core predriver power_segment step_bias decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory'
CONFIG := signoff/roundstep_buck.toml

LAYOUTS := predriver timing_core
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-plots sim test check results bench-time starts datasheet crossings clean

all: netlists layout

netlists: $(NETLISTS)

# netlist one schematic; xschem can exit 0 without a netlist, so test for the file
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $*"; cat build/xschem/$*.log; exit 1)
	@! grep -q "IS MISSING" $@ || (echo "missing symbol in $*"; exit 1)

build/xschem/timing_core.spice: xschem/delay_cell.sch xschem/delay_cell.sym xschem/tap_line.sch xschem/tap_line.sym \
  xschem/gate_sensor_high.sch xschem/gate_sensor_high.sym xschem/gate_sensor_low.sch xschem/gate_sensor_low.sym \
  xschem/latch_interlock.sch xschem/latch_interlock.sym xschem/step_driver.sch xschem/step_driver.sym

# draw each layout into build/layout; the script's last line reports Magic's DRC count
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	@echo "layout $*"
	@rm -f $@
	@$(MAGIC) $< build/layout > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@ || (echo "no layout for $*"; tail -20 build/layout/$*.log; exit 1)
	@grep "^$*:" build/layout/$*.log

build/layout/timing_core.gds: layout/delay_tap.tcl

# small pictures of the layouts for the datasheet
layout-plots: layout
	$(PYTHON_EXE) doc/layout_plot.py $(LAYOUTS:%=build/layout/%.gds) --output doc/plots

sim: netlists
	signoff sim $(CONFIG) steady_1v8 --corner tt --samples 0

test:
	python3 -m pytest -q tests

check: all test
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done
	@echo "pending rows:"
	@cat signoff/pending

# write the README's results table from the last signoff run
results:
	python3 doc/results.py build/signoff/roundstep_buck/spec/values.csv \
	  --limits signoff/roundstep_buck.limits.toml --limits $(CONFIG) \
	  --run "signoff run $(CONFIG)"

# write the README's bench time table from the run folders of the last signoff run
bench-time:
	python3 doc/bench_time.py build/signoff/roundstep_buck/spec --run "signoff run $(CONFIG)"

# write the converter benches' stored starts (bench/starts/) from the logs of the last signoff run
starts:
	python3 bench/starts.py build/signoff/roundstep_buck/spec --run "signoff run $(CONFIG)"

# write the datasheet's tables and plots from the last signoff run
datasheet:
	python3 doc/datasheet.py build/signoff/roundstep_buck/spec \
	  --limits signoff/roundstep_buck.limits.toml --limits $(CONFIG) \
	  --run "signoff run $(CONFIG)"

# run each block's shortest bench at every crossing corner, two runs at a time, then write doc/crossings.md
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings/logs
	python3 crossings/report.py crossings/roundstep_buck_crossings.toml --plan | xargs -P 2 -L 1 sh -c '\
	  log=build/crossings/logs/$$0_$$1.log; \
	  command="signoff sim crossings/roundstep_buck_crossings.toml $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$1/$$0"; \
	  echo "crossings: start $$0 at $$1"; \
	  echo "command: $$command" > $$log; \
	  /usr/bin/time -a -o $$log -f "time: %e s wall, %U s user, %S s system, exit %x" $$command >> $$log 2>&1; \
	  echo "crossings: $$0 at $$1, $$(tail -n 1 $$log)"'
	python3 crossings/report.py crossings/roundstep_buck_crossings.toml --runs build/crossings --output doc/crossings.md

clean:
	rm -rf build
