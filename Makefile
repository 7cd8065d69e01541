# cushion-bias: build and run targets. Simulations go through `signoff sim` (one bench at one
# corner; it supplies the kit's models for the corner); `make signoff` runs the whole sign-off.

CONFIG  := signoff/cushion_bias.toml
CORNER  ?= typ
AMP     ?= 50u
FREQ    ?= 100meg
SEEDS   ?= 40
VVP     := build/rtl/cb_logic.vvp
GDS     := build/gds
OSDI    := build/model/cushion_bias.osdi
CELLS   ?=
# the drawn cells, one file each in layout/
DRAWN   := cb_nsplit cb_psplit cb_corr cb_refmirror cb_cmp cb_bias
# the kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR, so two
# drawings at once (the faults' builds) need a folder each
DRAW    := t=$$(mktemp -d) && trap 'rm -rf "$$t"' EXIT && TMPDIR=$$t \
           KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py \
           -rd out=$(GDS)
# what every simulation of the IP needs: the logic for d_cosim and every drawn cell's layout
BUILT   := rtl layout

.PHONY: all rtl sim cal taps emi emi-paths swing mc review logic test signoff model layout margins layout-png \
        pex flow datasheet crossings model-range emi-mechanisms clean

all: rtl

# the logic (cb_sar and cb_cfg), compiled for ngspice's d_cosim (Icarus)
rtl: $(VVP)
$(VVP): rtl/cb_logic_cosim.sv rtl/cb_logic.sv rtl/cb_sar.sv rtl/cb_cfg.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s cb_logic_cosim -o $@ $^

# the whole circuit at transistor level, calibrating itself (cal: the code and I_OUT before and
# after trim, the cycles to settle and the supply current), and then with its taps' codes loaded
# through the serial pins (taps: every tap at its code, the settling, the supply)
sim: $(BUILT)
	signoff sim $(CONFIG) cal taps --corner $(CORNER)

cal: $(BUILT)
	signoff sim $(CONFIG) cal --corner $(CORNER)

# the fan-out taps' benches: DC ratio and linearity, the output range, pickup on a tap's line
taps: $(BUILT)
	signoff sim $(CONFIG) tap_dc tap_swing tap_cross --corner $(CORNER)

# settled DC shift of I_OUT under a continuous wave on both inputs
emi: $(BUILT)
	signoff sim $(CONFIG) emi --corner $(CORNER) --at amp=$(AMP) --at freq=$(FREQ)

# each splitter alone under the wave: its signed shift and its input node's ripple (R9)
emi-paths: $(BUILT)
	signoff sim $(CONFIG) emi_n emi_p --corner $(CORNER) --at amp=$(AMP) --at freq=$(FREQ)

swing: $(BUILT)
	signoff sim $(CONFIG) swing --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),slow)

# mismatch: per seed, DC runs at every code and the comparator's offset, the search replayed
mc: $(BUILT)
	signoff sim $(CONFIG) mc --samples $(SEEDS)

# block runs of the design review (doc/design_review.rst)
review: $(BUILT)
	signoff sim $(CONFIG) split_ratio window refmirror cmp_block input_z inok_threshold tap_block --corner $(CORNER)

# the logic's self-checking benches and reset test (Icarus), from rtl/cb_logic.sv, cb_sar and cb_cfg
logic:
	signoff sim $(CONFIG) logic

test:
	python3 -m pytest -q tests

signoff: $(BUILT) model
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

# the drawn cells with the kit's PCells and standard cells, one GDS a cell (layout/CELL.py and
# layout/common.py); CELLS=a,b draws those again whatever their age
ifdef CELLS
layout:
	$(DRAW) -rd cells=$(CELLS)
else
layout: $(DRAWN:%=$(GDS)/%.gds)
endif

$(GDS)/%.gds: layout/%.py layout/common.py layout/draw.py
	$(DRAW) -rd cells=$*

# LU.b tie distance and wide-metal spaces of the drawn cells, as datasheet margins
margins: layout
	python3 layout/rule_margins.py $(DRAWN:%=$(GDS)/%.gds)

# the datasheet's picture of the drawn cells
layout-png: layout
	python3 layout/plot_core.py -o doc/layout_core.png $(DRAWN:%=$(GDS)/%.gds)

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: $(BUILT)
	python3 benches/crossings.py

# the drawn blocks' extracted netlists (build/extracted), as the sign-off simulates them
pex: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# the search logic through the stock OpenROAD flow (flow/), routed; slack at the slow and fast
# corners, violations, cells, area. NUM_CORES=2 make flow while the machine is shared.
flow:
	signoff sim $(CONFIG) flow

# the behavioural model, compiled by OpenVAF for ngspice (OSDI)
model: $(OSDI)
$(OSDI): model/cushion_bias.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model against converged transistor points, its sweep and the immunity envelope at typ, slow
# and fast, once, outside CI (hours; each run is kept in build/model_range and redone only when
# its deck changed): doc/model_range.md and doc/model_range.csv
model-range: $(BUILT) model
	python3 benches/model_range.py

# which node rectifies the wave, at typ, once, outside CI: doc/emi_mechanisms.csv
emi-mechanisms: $(BUILT)
	python3 benches/emi_mechanisms.py

# doc/datasheet.md and its plots from the last `signoff run` of every configuration
datasheet:
	python3 doc/make_datasheet.py

clean:
	rm -rf build
