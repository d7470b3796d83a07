PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS := $(patsubst schematics/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists sequencer decimator layout layout-png test modulator slice step-study crossings review mismatch offsets sweep sequencer-seeds pd-pulse-sweep converter overload-corners datasheet clean

all: netlists sequencer decimator layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: schematics/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# LOGIC
# Each design is synthesised by Yosys onto the kit's cells from rtl/DESIGN.sv. The stock flow does
# not place the lpflow cells, so ABC leaves them out.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC := sequencer decimator
GATES := $(foreach design,$(LOGIC),build/$(design)/$(design).v)

sequencer: build/sequencer/sequencer.spice
decimator: build/decimator/decimator_routed.v

.SECONDEXPANSION:
$(GATES): build/%.v: rtl/$$(notdir $$*).sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -p "read_slang $<; synth -top $(notdir $*) -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean -purge; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; splitnets; opt_clean -purge; \
	  tee -o $(@D)/cells.txt stat -liberty $(LIBERTY); write_verilog -noattr -noexpr $@"

# PLACE AND ROUTE
# The stock flow routes each Yosys netlist. The whole-circuit benches simulate the routed
# sequencer, with the buffers and clock tree that the flow added, as the kit's transistor cells.
ROUTED := $(foreach design,$(LOGIC),build/$(design)/$(design)_routed.v)

$(ROUTED): build/%_routed.v: build/%.v flow/run.py flow/config.mk flow/$$(notdir $$*).sdc
	$(PYTHON) flow/run.py route $(notdir $*)

# The flow lists the routed netlist's ports in its own order, so the subcircuit takes the RTL's
# order from the Yosys netlist, as the top cell instantiates it.
build/sequencer/sequencer.spice: build/sequencer/sequencer_routed.v build/sequencer/sequencer.v scripts/gates2spice.py
	$(PYTHON) scripts/gates2spice.py $< $@ --ports-from build/sequencer/sequencer.v

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/integrator1.gds

# Magic returns 0 after a script error, so the GDS is removed first and must come back.
build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: build/layout/integrator1.gds
	$(PYTHON_EXE) layout/plot.py $< doc/layout.png

clean:
	rm -rf build

# CHECKS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, so that the drawn integrator's checks use the cores that
# the whole-circuit runs leave idle. Each log is printed whole once every run has ended.
test: all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed 's/^/  /'
	@mkdir -p build/checks
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/checks/$$name.status; \
	  ( signoff run $$config > build/checks/$$name.log 2>&1; echo $$? > build/checks/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/checks/$$name.log; \
	  test "$$(cat build/checks/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config did not end with exit 0"; status=1; }; \
	done; exit $$status

modulator: all
	signoff sim signoff/drivermonitor.toml modulator --corner tt

slice: all
	signoff sim signoff/drivermonitor.toml slice --corner ss_cold

# STEP STUDY
# The 40-cycle slice at ff_hot under each integration setting, compared with strict gear at 1 ns.
# A run is named method_step_tolerances, where bypass-trtol14 stands for bypass=1 trtol=14.
STEP_RUNS := gear_1e-9_strict trap_1e-9_strict gear_10e-9_strict gear_10e-9_bypass gear_10e-9_bypass-trtol14 gear_10e-9_bypass-trtol30 gear_10e-9_bypass-abstol100p
STEP_JOBS ?= 3

step-study: all
	@mkdir -p build/steps
	$(MAKE) -j $(STEP_JOBS) $(patsubst %,build/steps/%.cpu,$(STEP_RUNS))
	$(PYTHON) benches/step_study.py $(patsubst %,build/steps/%,$(STEP_RUNS)) --vddd 1.98

build/steps/%.cpu:
	method=$(word 1,$(subst _, ,$*)); step=$(word 2,$(subst _, ,$*)); \
	tolerances="$(subst -, ,$(subst abstol,abstol=,$(subst trtol,trtol=,$(subst bypass,bypass=1,$(subst strict,,$(word 3,$(subst _, ,$*)))))))"; \
	/usr/bin/time -f "%U" -o $@.tmp signoff sim signoff/drivermonitor.toml slice --corner ff_hot -j 1 \
	  -D method=$$method -D max_step=$$step -D tolerances="$$tolerances" --out build/steps/$* > build/steps/$*.log 2>&1 || true; mv $@.tmp $@

# RUNS OUTSIDE CI
# Each block's shortest bench at the crossing corners
crossings: all
	signoff run corners/crossings.toml -j 2

# The sequencer's testbench on 40 seed pairs (CI runs one), RTL and Yosys netlist
SEQUENCER_SEEDS ?= $(shell seq 1 40)

sequencer-seeds: build/sequencer/sequencer.v
	@mkdir -p build/seq-seeds; status=0; for seed in $(SEQUENCER_SEEDS); do \
	  SIGNOFF_DIR=build/seq-seeds/$$seed $(PYTHON) benches/sequencer.py --seeds $$seed $$seed > build/seq-seeds/$$seed.txt 2>&1; \
	  grep -qx 'failures = 0' build/seq-seeds/$$seed.txt || status=1; \
	  echo "seeds $$seed $$seed: $$(grep -h '^failures' build/seq-seeds/$$seed.txt || tail -1 build/seq-seeds/$$seed.txt)"; \
	done; exit $$status

# The shortest pd pulse that clears the routed sequencer, at ss, 1.62 V and 100 C (the slow
# Liberty corner), against the datasheet's 2 ns
pd-pulse-sweep: all
	signoff sim signoff/drivermonitor.toml pd_pulse --corner ss_cold --at temp=100 --at width=0.2n,0.3n,0.4n,0.6n,1n,2n \
	  -j 3 --out build/pulse-sweep

# Integrator 1 with the input CM 50 mV either side of the reference CM, and supply skew
review: all
	@status=0; signoff sim signoff/drivermonitor.toml integrator1 --corner ss_cold --at incm=0.85,0.95 \
	  --samples 0 -j 2 --out build/signoff/review.incm || status=1; \
	signoff sim signoff/drivermonitor.toml pd bias --corner ff_hot --at vddd=1.88,2.08 --samples 0 -j 3 \
	  --out build/signoff/review.skew || status=1; exit $$status

# The whole modulator on three mismatch samples at tt and ss_cold
mismatch: all
	signoff run corners/mismatch.toml -j 6

# The whole circuit at five DC levels in each mode, its bitstream through the decimator's gate
# netlist in Icarus; each bench runs its five transients side by side
converter: all
	signoff sim signoff/drivermonitor.toml converter converter3 --corner tt -j 1 --out build/converter

# The third-order overload run at the corners that CI leaves out
overload-corners: all
	signoff sim signoff/drivermonitor.toml overload --corner ss_cold,ff_hot -j 2 --out build/overload-corners

# Comparator and input-referred offsets on fixed-seed mismatch samples, for the datasheet
offsets: all
	signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 3

# SNDR against input level and the spectrum at -6 dBFS from the model, each corner
sweep: all
	signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 3 -D model_options=--sweep --out build/sweep
	$(PYTHON) scripts/sweep_table.py build/sweep

# DATASHEET
# Tables of doc/datasheet.md and README.md, and the curves in doc/, from the runs of `make test`
# and `make offsets`.
# The switch and comparator benches carry no row, so signoff run leaves them out and they are run here.
BLOCK_RUN := build/datasheet/blocks
DATASHEET_SIMS ?= signoff sim signoff/drivermonitor.toml switch comparator --corner tt,ss_cold,ff_hot -j 2 --out $(BLOCK_RUN)
DATASHEET_RUNS ?= --run A drivermonitor build/signoff/drivermonitor "signoff run signoff/drivermonitor.toml" \
	--run B integrator1 build/signoff/integrator1 "signoff run signoff/integrator1.toml" \
	--run C drivermonitor $(BLOCK_RUN) "$(DATASHEET_SIMS)" \
	--run D offsets build/signoff/offsets "signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 3"

datasheet:
	$(DATASHEET_SIMS)
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUNS)
	$(PYTHON) scripts/plots.py $(DATASHEET_RUNS)
