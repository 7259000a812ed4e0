XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlists channel layout layout-plot lane logic margin-map margin-scan-plot trace-plot test clean crossed crossed-renew stated spot-check strobe-solver strobe-source strobe-hold flow

all: deps netlists channel layout

# Python packages that the model, the benches and the tests import
deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy matplotlib pytest cocotb
	@touch $@

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $< >/dev/null
	@test -s $@

channel: build/channel/channel.spice

build/channel/channel.spice: murva/channel.py | build/.deps
	$(PYTHON) -m murva.channel --write $@

# DRAWN SLICER PAIR
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/slicer_pair.gds

build/layout/slicer_pair.gds: layout/slicer_pair.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slicer_pair.tcl < /dev/null > build/layout/slicer_pair.log 2>&1 || (tail -20 build/layout/slicer_pair.log; exit 1)
	@test -s $@

layout-plot: build/layout/slicer_pair.gds
	$(PYTHON_EXE) layout/plot.py build/layout/slicer_pair.gds doc/slicer_pair_layout.png

lane: all
	signoff sim signoff/murva.toml lane --corner tt

logic:
	signoff sim signoff/murva.toml logic --corner tt

# WHOLE MARGIN MAP
# Outside CI. The slow scan of the slicer with the least time margin over every delay and Vref
# code, in MAP_JOBS delay ranges side by side, judged against the model, drawn into
# doc/margin_scan_slow.png and summarised with the commit it ran on. The map is written and drawn
# even when the judgement fails, and the target then fails.
MAP      ?= build/margin_map
MAP_JOBS ?= 3

margin-map: | build/.deps
	rm -rf $(MAP)
	$(PYTHON) benches/logic/run.py --scan slow --out $(MAP) --jobs $(MAP_JOBS) \
	  --summary benches/logic/margin_map_slow.json; status=$$?; \
	$(PYTHON) -m murva.plot_scan $(MAP) --output doc/margin_scan_slow.png && exit $$status

# the bench's slow scan window, or any scan folder, against the stated slow model
SCAN_RUN ?= build/signoff/murva.sim.logic/spec/logic/tt/logic/scan_slow

margin-scan-plot: | build/.deps
	$(PYTHON) -m murva.plot_scan $(SCAN_RUN) --output $(SCAN_RUN)/margin_scan.png

# codes against time of the last `make logic` run's good tt case
TRACE ?= build/signoff/murva.sim.logic/spec/logic/tt/logic/good_tt/trace.csv

trace-plot: | build/.deps
	$(PYTHON) -m murva.plot_trace $(TRACE) --output doc/training_trace.png

test: all
	$(PYTHON) -m pytest -q tests

# CROSSED CORNERS
# Outside CI. Each bench runs its corners in turn, because signoff empties a bench's run folder
# at the start of every run; benches may run side by side (make -j2 crossed).
CROSSED         := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSED_BENCHES := dividers serializer_timing deserializer_timing vref_taps swing pad_cap \
                   predriver_edge driver_current termination_ohm calibration_comparator \
                   slicer_decision strobe_delay strobe_receiver
CROSSED_SWING   := tt_res_high_cold tt_res_low_hot

crossed: $(addprefix crossed-,$(CROSSED_BENCHES))
	$(PYTHON) benches/crossed/compare.py build/crossed --out benches/crossed/results.csv

# Renews the rows of the benches whose logs are in build/crossed and keeps the rest
crossed-renew:
	$(PYTHON) benches/crossed/compare.py build/crossed --keep --out benches/crossed/results.csv

crossed-%: all
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS) $(if $(filter swing,$*),$(CROSSED_SWING)); do \
	  echo "signoff sim $(CROSSED) $* --corner $$corner"; \
	  signoff sim $(CROSSED) $* --corner $$corner > build/crossed/$*.$$corner.log 2>&1 || true; \
	done

clean:
	rm -rf build

# The model bench's Params at each corner become the stated figures (murva/stated) that the logic
# and offset benches read, each with the commit it was made on, so the tree must be committed.
# Rerun after any change to a block that the model reads: the lane holds them to its own.
# signoff sim exits 1 on a row missed at a corner where it does not apply, so its verdict is
# ignored here and the fresh params.json is required instead (signoff empties the folder first).
STATED_RUN := build/signoff/murva.sim.model/spec/model

stated: all
	@test -z "$$(git status --porcelain --untracked-files=no -- . ':(exclude)murva/stated')" || \
	  { echo "make stated: commit the tree first"; exit 1; }
	commit=$$(git rev-parse --short=12 HEAD); for corner in tt slow fast; do \
	  signoff sim signoff/murva.toml model --corner $$corner; \
	  test -s $(STATED_RUN)/$$corner/params.json || exit 1; \
	  $(PYTHON) -m murva.stamp $(STATED_RUN)/$$corner/params.json murva/stated/$$corner.json --commit $$commit || exit 1; \
	done

# SPOT CHECK
# Outside CI. The margin scan on the tt model for DQ 0 rise, the corners of the largest passing box
# about its trained point, and the transistor lane at each corner, four decks on cores 0 to 3. The
# results are written even when a lane fails, and the target then fails.
SPOT := build/spot

spot-check: all
	rm -rf $(SPOT) build/signoff/spot.sim.spot
	@mkdir -p $(SPOT)
	taskset -c 0-3 $(PYTHON) benches/logic/run.py --scan tt --dq 0 --edge rise --out $(SPOT)/scan
	$(PYTHON) -m murva.spot points $(SPOT)/scan --out $(SPOT)/points.json
	MURVA_WORKERS=4 taskset -c 0-3 signoff sim benches/spot/spot.toml spot --corner tt; status=$$?; \
	$(PYTHON) -m murva.spot results $(SPOT)/scan --points $(SPOT)/points.json --lanes $(SPOT)/lanes.json \
	  --out benches/spot/results.csv && exit $$status

# STROBE WALK COMPARISONS
# Outside CI. Parts of the strobe walk run two ways, one corner after another, up to MURVA_WORKERS
# runs at once: the first and the last segment under the Sparse and the KLU solver (strobe-solver)
# and with DQS through the channel and from the captured far-end pads (strobe-source), and a
# stretch across two tap boundaries and the polarity write at the walk's own hold and at twice it
# (strobe-hold). The table is written when a corner fails too, and the target then fails.
STROBE_CORNERS ?= slow fast

strobe-solver strobe-source strobe-hold: strobe-%: all
	rm -rf build/strobe_$*
	@mkdir -p build/strobe_$*
	status=0; revision=$$(git describe --always --dirty); for corner in $(STROBE_CORNERS); do \
	  echo "signoff sim benches/strobe_$*/$*.toml $* --corner $$corner"; \
	  signoff sim benches/strobe_$*/$*.toml $* --corner $$corner > build/strobe_$*/$$corner.log 2>&1 || status=1; \
	done; \
	$(PYTHON) benches/strobe_$*/compare.py --collect build/strobe_$* --corners $(STROBE_CORNERS) \
	  --revision "$$revision" --out benches/strobe_$*/results.csv || status=1; \
	exit $$status

# STOCK OPENROAD FLOW
# Outside `make all`. FLOW_WORK moves the run folder.
FLOW_WORK ?= build/flow
FLOW_HOME ?= /opt/orfs/flow

flow:
	@mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk
