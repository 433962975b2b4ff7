XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL      := rtl/bulroic_ctrl.sv
CELL_SIM := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

.PHONY: all netlist rtl timing flow conversion test pytest rtl-test signoff layout extracted plot crossings

all: netlist rtl flow extracted conversion

netlist: $(NETLISTS) timing

# phase times for the decks, from the sequencer's count table
timing: build/line_timing.spice

build/line_timing.spice: rtl/bulroic_ctrl.sv meas/line_timing.py
	python3 -m meas.line_timing $@

# xschem exits 1 without ~/.xschem, and a burst of starts needs undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

rtl: build/rtl/bulroic_cosim.vvp

# d_cosim reports an error, which voids the run, whenever SPICE steps back by more than one
# simulator tick, and SPICE steps back by up to 2 ns where a long step over a strobe is rejected.
# The cosim build therefore takes the control and the kit's cell models at a 10 ns tick.
build/rtl/bulroic_cosim.vvp: $(RTL) rtl/bulroic_cosim.sv $(CELL_SIM)
	@mkdir -p $(@D)/tick
	for source in $^; do sed -E 's|^`timescale .*|`timescale 10ns / 10ns|' $$source > $(@D)/tick/$$(basename $$source); done
	iverilog -g2012 -s bulroic_cosim -o $@ $(addprefix $(@D)/tick/,$(notdir $^))

build/rtl/range_ends.vvp: $(RTL) tests/rtl/range_ends_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s range_ends_tb -o $@ $^ $(CELL_SIM)

# the control through the stock OpenROAD flow, and its power over one line for the power bench
flow: build/flow/logic_power.spice

build/flow/logic_power.spice: $(RTL) $(wildcard flow/*.py flow/*.mk flow/*.sdc flow/*.tcl flow/*.sv)
	python3 flow/logic_flow.py build/flow

conversion: netlist rtl
	signoff sim signoff/bulroic.toml conversion --corner tt --samples 0

test: netlist rtl flow extracted pytest rtl-test signoff

pytest:
	python3 -m pytest -q tests

rtl-test: build/rtl/range_ends.vvp
	vvp -n $< | tee build/rtl/range_ends.log
	@grep -q ' 0 failed' build/rtl/range_ends.log

# the channel's over-range lines, the channel and the drawn blocks run side by side on nine
# threads, a little over the eight cores, so that the two longest lines start at once and the
# channel, whose planted model fault can only start after its rows, gets the most
CHANNEL_CONFIGS := signoff/bulroic.toml signoff/range.toml
BLOCK_CONFIGS := $(filter-out $(CHANNEL_CONFIGS),$(CONFIGS))

signoff: netlist rtl flow extracted
	@mkdir -p build
	@status=0; \
	signoff run signoff/range.toml -j 2 > build/signoff_range.log 2>&1 & range=$$!; \
	signoff run signoff/bulroic.toml -j 5 > build/signoff_bulroic.log 2>&1 & channel=$$!; \
	for config in $(BLOCK_CONFIGS); do signoff run $$config -j 2 || status=1; done; \
	wait $$range || status=1; \
	wait $$channel || status=1; \
	cat build/signoff_range.log build/signoff_bulroic.log; \
	exit $$status

# the crossings are recorded in doc/crossings.rst and gate nothing, since CI runs signoff/*.toml only
crossings: netlist rtl extracted
	signoff run crossings/crossings.toml -v $(if $(CORES),-j $(CORES))

DRAWN := $(basename $(filter-out draw.py merge_fingers.py png.py,$(notdir $(wildcard layout/*.py))))

layout: $(DRAWN:%=build/gds/%.gds)

# magic's extraction, then its fingers merged into multi-finger devices for simulation
extracted: $(DRAWN:%=build/merged/%.spice)

.PRECIOUS: build/gds/%.gds build/extracted/%.spice

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*
	@test -s $@

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	python3 layout/merge_fingers.py $< $@

# the committed plots of the layouts
plot: $(DRAWN:%=doc/%_layout.png)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

doc/%_layout.png: build/gds/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# the datasheet's plots, from a signoff run folder and the model sweep
.PHONY: plots
plots:
	python3 -m doc.plots $(if $(PLOT_RUN),--run $(PLOT_RUN)) $(if $(PLOT_SWEEP),--sweep $(PLOT_SWEEP)) $(if $(PLOT_OUT),--out $(PLOT_OUT))

# the model's transfer curve at every gain, by default with the parameters that the model
# bench derives from the block simulations at the typical corner
MODEL_PARAMS := build/model/tt/spec/model/tt/model_params.txt
PARAMS ?= $(MODEL_PARAMS)
SWEEP_OUT ?= build/model

.PHONY: model-sweep
model-sweep: $(PARAMS)
	python3 -m meas.model_sweep $(PARAMS) $(SWEEP_OUT)

$(MODEL_PARAMS): $(NETLISTS) build/line_timing.spice build/merged/integrator.spice meas/model.py meas/channel_model.py model/bulroic_channel.sv $(RTL)
	signoff sim signoff/bulroic.toml model --corner tt --out build/model/tt
	@test -s $@

# the datasheet's characteristics table from a signoff run folder, with RUN_NAME naming the run
# (for example RUN_NAME="CI run of commit 75261ef, 2026-12-23")
SHEET_RUN ?= build/signoff/bulroic

.PHONY: datasheet-tables
datasheet-tables:
	python3 -m doc.characteristics $(SHEET_RUN) doc/characteristics.rst --run "$(RUN_NAME)"
