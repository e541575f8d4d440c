# =============================================================================
# Makefile  Set-up, tests, benches and sign-off of phorxclock
# =============================================================================
PYTHON   ?= /usr/bin/python3
SIGNOFF  ?= signoff
CONFIG   := signoff/pll.toml
CORNER   ?= tt
STEP_PS  ?= 1
PACKAGES := python3-numpy python3-pytest python3-matplotlib

.PHONY: all setup build test loop osc bench signoff steps plots clean seeds ratios step-check settle-check rtl crossings doubled flow

all: build

# Debian packages
setup:
	@missing=$$(for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

build: setup model rtl

# measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# single benches while designing
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

osc: setup
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the logic through the kit's OpenROAD flow, in build/flow/spec/flow/tt/orfs
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow

# whole sign-off
signoff: build
	$(SIGNOFF) run $(CONFIG)

plots: setup
	$(PYTHON) -m sim.plots --osc build/signoff/pll/spec/osc/tt/command.log --loop build/signoff/pll/spec/loop/tt \
	  --step build/signoff/pll/spec/step/tt/command.log \
	  --noise build/signoff/pll/spec/model/ss/noise_budget.txt --noise-corner ss

# oscillator of the loop model
.PHONY: model
model: build/model/osc.osdi build/model/bands.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# logic: Icarus compile of every bench top, the RTL's own smoke bench, synthesis check
RTL := rtl/fb_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/pll_regs.sv rtl/pll_seq.sv rtl/pll_ctrl.sv

rtl: $(RTL) tb/cosim_top.sv tb/reset_test.sv tb/smoke_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cosim_top -o build/rtl/cosim_top.vvp $(RTL) tb/cosim_top.sv
	iverilog -g2012 -s reset_test -o build/rtl/reset_test.vvp $(RTL) tb/reset_test.sv
	iverilog -g2012 -s smoke_tb -o build/rtl/smoke_tb.vvp $(RTL) tb/smoke_tb.sv
	vvp -n build/rtl/smoke_tb.vvp > build/rtl/smoke_tb.log
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; check -assert; stat"

clean:
	rm -rf build

# first closed loop, block by block (about an hour at one corner)
steps: setup
	$(PYTHON) -m sim.steps $(CORNER)

# worst of seeds 1 to 8 for the PFD and pumps at the loop's bias, named in sim/bench_loop.py
seeds: build
	for corner in tt ss ff; do \
	  PHORX_SEED_SEARCH=1 $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out build/seeds/$$corner; \
	done

# the loop at 3.5 and 4.5 GHz, results recorded in the design notes
ratios: build
	for ratio in 14 18; do \
	  PHORX_RATIO=$$ratio $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/ratios/n$$ratio; \
	done

# block benches where the operating ranges cross, outside CI, summary in doc/crossings.rst
WIRE_SCALE ?= 1
crossings: build
	$(PYTHON) -m sim.crossings run --wire-scale $(WIRE_SCALE)
	$(PYTHON) -m sim.crossings summary --wire-scale $(WIRE_SCALE)

# every spec row with every wire load doubled, into its own folder (no faults,
# build/signoff/pll left alone); summary in doc/wire_loads.rst and the datasheet
NORMAL ?= build/signoff/pll
doubled: build
	mkdir -p build/doubled
	$(SIGNOFF) run $(CONFIG) --only spec --out build/doubled -D wire_scale=2 2>&1 | tee build/doubled.log
	$(PYTHON) -m sim.wireloads summary --normal $(NORMAL) --doubled build/doubled

# a bench at 1 ps beside its own step, for the step table of the design notes
step-check: build
	PHORX_MAX_STEP_PS=$(STEP_PS) $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/step$(STEP_PS)/$(BENCH)/$(CORNER)

# the loop bench's settling run at 1 ps and at its own step from one fit (design notes, section 11)
settle-check: build
	PHORX_SETTLE_ALONE=1 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/settle/$(CORNER)
