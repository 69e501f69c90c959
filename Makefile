# Yarlo regulator macro

CELLS := yarlo_refcore yarlo_refout yarlo_bias yarlo_ea yarlo_pass yarlo_divider
BENCHES := regulation untrimmed trim loop bias_loop psrr startup startup_slow iq model noise load_step load_steps
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/yarlo_*.py))

.PHONY: all netlists layouts rules typical check test signoff refcore-sweep loop-block divider-block loop-mismatch trim-wait startup-cold crossings model-spread model-heldout datasheet-temps plots clean

all: netlists typical

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Netlist each leaf as a subcircuit
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Draw each laid-out block from its script
build/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd output=$@ -r $<
	@test -s $@ || { echo "klayout wrote no layout for $<"; exit 1; }

# Print the typical results, bench by bench
typical: netlists layouts
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/yarlo.toml $$bench --corner tt > build/typical_$$bench.log 2>&1; \
	  tail -n +3 build/signoff/yarlo.sim.$$bench/spec/table.md 2>/dev/null || tail -n 5 build/typical_$$bench.log; \
	done

check: test rules signoff

# Own layout rules on every drawn block: substrate tie distance and wide-metal spacing
rules: layouts
	$(PYTHON) layout/rules.py $(LAYOUTS)

test:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole
signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Block benches, outside CI
refcore-sweep: build/netlists/yarlo_refcore.spice build/netlists/yarlo_bias.spice
	$(PYTHON) benches/refcore_sweep.py

loop-block: build/netlists/yarlo_bias.spice build/netlists/yarlo_ea.spice build/netlists/yarlo_pass.spice
	$(PYTHON) benches/loop_block.py

divider-block: build/netlists/yarlo_divider.spice
	$(PYTHON) benches/divider_block.py

# Macro runs outside CI, through signoff sim
JOBS ?= 4

loop-mismatch: netlists
	signoff sim benches/loop_mismatch.toml loop --corner tt -j $(JOBS)

trim-wait: netlists
	signoff sim benches/trim_wait.toml trim_wait --corner tt -j $(JOBS)

startup-cold: netlists
	signoff sim signoff/yarlo.toml startup --corner tt --at temp=-20 -j $(JOBS)

# Error model over process, temperature and supply, and its error after trim
model-spread: netlists layouts
	$(PYTHON) benches/model_spread.py --jobs 2

# Error model against the core at sizings it was not fitted on
model-heldout: netlists layouts
	signoff sim signoff/yarlo.toml model --corner tt --out build/sim_model_tt
	$(PYTHON) benches/model_heldout.py
	$(PYTHON) benches/model_heldout.py --process ss
	$(PYTHON) benches/model_heldout.py --process ff

# Block and macro benches between the locked corners, the macro runs on the drawn blocks of the
# last whole signoff run
crossings: netlists
	$(PYTHON) benches/crossings.py --jobs $(JOBS) --extracted build/signoff/yarlo/netlists

# Datasheet curves: a temperature sweep, then plots from it and from the last whole signoff run.
# The sweep reaches temperatures that no row is written for, so its exit status is not a verdict;
# the plot script refuses any point that gave no output.
datasheet-temps: netlists layouts
	-signoff sim signoff/yarlo.toml regulation --corner tt,slow_cold,fast_hot,fast_cold,slow_hot \
	  --at temp=-20,0,27,55,85 --at vdd=2.5 --at iload=0.005 -j $(JOBS) --out build/datasheet/temps

plots: layouts
	$(PYTHON) doc/plots.py --run build/signoff/yarlo --temps build/datasheet/temps

clean:
	rm -rf build
