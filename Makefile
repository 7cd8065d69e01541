# cushion-bias: build and run targets. Simulations go through `signoff sim` (one bench at one
# corner; it supplies the kit's models for the corner); `make signoff` runs the whole sign-off.

CONFIG  := signoff/cushion_bias.toml
CORNER  ?= typ
AMP     ?= 50u
FREQ    ?= 100meg
SEEDS   ?= 40
VVP     := build/rtl/cb_sar.vvp
GDS     := build/gds
CELLS   ?=

.PHONY: all rtl sim cal emi emi-paths swing mc review logic test signoff model layout margins layout-png \
        pex flow datasheet crossings model-range clean

all: rtl

# the search logic, compiled for ngspice's d_cosim (Icarus)
rtl: $(VVP)
$(VVP): rtl/cb_sar.sv rtl/cb_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/cb_sar_cosim.sv rtl/cb_sar.sv

# the whole circuit at transistor level, calibrating itself: prints the code and I_OUT before
# and after trim, the cycles to settle and the supply current
sim cal: rtl
	signoff sim $(CONFIG) cal --corner $(CORNER)

# settled DC shift of I_OUT under a continuous wave on both inputs
emi:
	signoff sim $(CONFIG) emi --corner $(CORNER) --at amp=$(AMP) --at freq=$(FREQ)

# each splitter alone under the wave: its signed shift and its input node's ripple (R9)
emi-paths:
	signoff sim $(CONFIG) emi_n emi_p --corner $(CORNER) --at amp=$(AMP) --at freq=$(FREQ)

swing:
	signoff sim $(CONFIG) swing --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),slow)

# mismatch: per seed, DC runs at every code and the comparator's offset, the search replayed
mc: rtl
	signoff sim $(CONFIG) mc --samples $(SEEDS)

# block runs of the design review (doc/design_review.rst)
review:
	signoff sim $(CONFIG) split_ratio window refmirror cmp_block input_z inok_threshold --corner $(CORNER)

# the search logic's self-checking bench and reset test (Icarus), from rtl/cb_sar.sv
logic:
	signoff sim $(CONFIG) logic

test:
	python3 -m pytest -q tests

signoff: rtl
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

# the core's blocks with the kit's PCells, one GDS a cell: every block that draw_core.py knows,
# or CELLS=a,b
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py \
	  -rd out=$(GDS) $(if $(CELLS),-rd cells=$(CELLS))

# LU.b tie distance and wide-metal spaces of the drawn cells, as datasheet margins
margins: layout
	python3 layout/rule_margins.py $(GDS)/*.gds

# the datasheet's picture of the drawn cells
layout-png: layout
	python3 layout/plot_core.py -o doc/layout_core.png $(GDS)/*.gds

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: layout
	python3 benches/crossings.py

# the drawn blocks' extracted netlists (build/extracted), as the sign-off simulates them
pex: layout
	for cell in cb_nsplit cb_psplit cb_corr; do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# the search logic through the stock OpenROAD flow (flow/), routed; slack at the slow and fast
# corners, violations, cells, area. NUM_CORES=2 make flow while the machine is shared.
flow:
	signoff sim $(CONFIG) flow

# the behavioural model, compiled by OpenVAF for ngspice (OSDI)
model: build/model/cushion_bias.osdi
build/model/cushion_bias.osdi: model/cushion_bias.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model against the transistor core at a few points, and the model's sweep, at typ, once,
# outside CI: doc/model_range.md and doc/model_range.csv
model-range: model layout
	python3 benches/model_range.py

# doc/datasheet.md and its plots from the last `signoff run` of every configuration
datasheet:
	python3 doc/make_datasheet.py

clean:
	rm -rf build
