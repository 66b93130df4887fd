# ---------------------------------------------------------------------------
# Makefile  build, run and test the slicer
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/surslice.toml
CORNER  ?= tt
CORNERS := tt ss ff
BUILD   := build
RTL_SO  := $(BUILD)/rtl/surslice_cal_wrap.so
RTL_SRC := rtl/surslice_cal.sv rtl/surslice_cal_wrap.v
GDS     := $(BUILD)/layout/surslice_core.gds
LAYOUT_SRC := layout/surslice_core.tcl layout/draw.tcl spice/surslice_core.spice
PYTHON  ?= python3
JOBS    ?= 2
SAMPLES ?= 2

.PHONY: all rtl gds typical cal crossings fall flow test sweep layout model window power check-corner check-tools

all: rtl

# ---------------------------------------------------------------------------
# tool and argument checks
# ---------------------------------------------------------------------------
check-tools:
	@for tool in ngspice verilator iverilog signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not installed" >&2; exit 1; }; \
	done

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 1;; esac

# ---------------------------------------------------------------------------
# controller for d_cosim
# ---------------------------------------------------------------------------
# vlnggen names the object after its first .v argument, so the wrapper leads.
rtl: $(RTL_SO)

$(RTL_SO): $(RTL_SRC) | check-tools
	@mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && rm -rf surslice_cal_wrap_obj_dir && \
	  ngspice -b -- vlnggen -sv $(abspath rtl/surslice_cal_wrap.v) $(abspath rtl/surslice_cal.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_SO) || { echo "make: vlnggen wrote no $(RTL_SO)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
typical: rtl $(GDS) check-tools
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) slicer --corner tt --at rate=250e6 -j $(JOBS) --out $(BUILD)/runs/typical | tee $(BUILD)/typical.log
	@grep -E 'errors=' $(BUILD)/typical.log >/dev/null || { echo "make: the slicer printed no error count" >&2; exit 1; }

# Two fixed-seed mismatch samples, so that the comparators have offsets to trim.
cal: rtl $(GDS) check-tools check-corner
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/runs/cal
	@for log in $(BUILD)/runs/cal/spec/cal/$(CORNER)_sample_*/command.log; do \
	  echo "$$(basename $$(dirname $$log)):"; \
	  grep -E '^(trim|offset)_' $$log | sed 's/^/  /' || { echo "make: $$log has no figures" >&2; exit 1; }; \
	done

# ---------------------------------------------------------------------------
# drawn core
# ---------------------------------------------------------------------------
# gds draws the core into build/layout/, which both sign-off configurations
# read. layout also judges it (DRC, LVS, the core-alone offset row) and runs
# the offset bench on its extraction at tt. signoff sim exits 1 on a missed
# row, and the trim reach is one on the drawn core, so the figures it prints,
# not its status, tell whether the bench ran.
define draw_core
@mkdir -p $(BUILD)/layout && rm -f $(GDS)
magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
  layout/surslice_core.tcl > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
@! grep -q "^Error" $(BUILD)/layout/magic.log && test -f $(GDS) \
  || { tail -20 $(BUILD)/layout/magic.log; echo "make: magic wrote no core" >&2; exit 1; }
endef

# gds always redraws; the runs below draw the core only when it is missing or
# older than its sources.
gds: check-tools
	$(draw_core)

$(GDS): $(LAYOUT_SRC) | check-tools
	$(draw_core)

layout: gds
	set -o pipefail; signoff run signoff/core.toml | tee $(BUILD)/layout/core.log
	signoff sim $(CONFIG) offset --corner tt --samples 0 -j $(JOBS) \
	  --out $(BUILD)/runs/layout_offset > $(BUILD)/layout/offset.log 2>&1 \
	  || echo "layout: the offset bench missed rows; see $(BUILD)/layout/offset.log"
	@echo "layout: $$(grep -E '^[A-Z]+ +drc ' $(BUILD)/layout/core.log)"
	@echo "layout: $$(grep -E '^[A-Z]+ +lvs ' $(BUILD)/layout/core.log)"
	@grep -hE '^(residual_mv|trim_range_mv|trim_step_mv) ' $(BUILD)/runs/layout_offset/spec/offset/tt/command.log \
	  | sed 's/^/layout: extracted core at tt, /' | grep . || { echo "make: the offset bench printed no residual" >&2; exit 1; }

# The model fitted at one corner from its block runs, then its long PRBS runs.
# CI compares the model with the transistors at tt alone; here the comparison
# is made at every corner (compare=1). signoff sim exits 1 at ss and ff, where
# model_thresholds is not judged, so the printed error count, not its status,
# tells whether the bench ran.
MODEL_RUN := $(BUILD)/runs/model/spec/model/$(CORNER)_compare_1.0

model: rtl $(GDS) check-corner
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --at compare=1 --out $(BUILD)/runs/model \
	  > $(BUILD)/model.log 2>&1 || echo "model: rows missed or not judged at $(CORNER); see $(BUILD)/model.log"
	@grep -E '^prbs15_errors ' $(MODEL_RUN)/command.log >/dev/null \
	  || { cat $(BUILD)/model.log; echo "make: the model bench printed no error count" >&2; exit 1; }
	@sed 's/^/model: $(CORNER), /' $(MODEL_RUN)/command.log

# Trim window: the three factors and their product from the offset bench's
# sweeps at ss and ff. signoff sim exits 1 while a trim row is missed, so the
# tables it leaves, not its status, tell whether the bench ran.
window: $(GDS) check-tools
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) offset --corner ss,ff --samples 0 -j $(JOBS) --out $(BUILD)/runs/window \
	  > $(BUILD)/window.log 2>&1 || echo "window: rows missed at ss or ff; see $(BUILD)/window.log"
	$(PYTHON) benches/trim_window.py $(BUILD)/runs/window/spec/offset/ss/offsets.csv \
	  $(BUILD)/runs/window/spec/offset/ff/offsets.csv

# ---------------------------------------------------------------------------
# swing-by-rate error map
# ---------------------------------------------------------------------------
# signoff sim exits 1 when a point misses a row, so its status is ignored and
# sweep.py records every point that gave no error count as a failure.
SWEEP        := $(BUILD)/sweep
SWEEP_SWINGS := 0.15,0.25,0.4,0.5,0.6
SWEEP_RATES  := 125e6,250e6,500e6,750e6
SWEEP_SIM    := signoff sim $(CONFIG) slicer --corner tt --at swing=$(SWEEP_SWINGS) --at rate=$(SWEEP_RATES) \
                -j $(JOBS) --out $(SWEEP)/runs

sweep: rtl $(GDS) check-tools
	@test -x /usr/bin/time || { echo "make: /usr/bin/time is not installed" >&2; exit 1; }
	@rm -rf $(SWEEP) && mkdir -p $(SWEEP)
	@{ echo "commit: $$(git describe --always --dirty --abbrev=12 2>/dev/null || echo 'no git checkout')"; \
	  echo "command: make sweep JOBS=$(JOBS)"; \
	  echo "signoff: $(SWEEP_SIM)"; \
	  echo "corner: tt"; \
	  echo "date: $$(date)"; } > $(SWEEP)/run.txt
	/usr/bin/time -f 'wall %e s, user %U s, system %S s' -o $(SWEEP)/time.txt \
	  $(SWEEP_SIM) 2>&1 | tee $(SWEEP)/signoff.log
	$(PYTHON) doc/sweep.py $(SWEEP) --swing $(SWEEP_SWINGS) --rate $(SWEEP_RATES) \
	  --csv doc/sweep_tt.csv --png doc/sweep_tt.png

# Each block's shortest bench at the crossed corners, outside CI.
CROSSINGS        := ss_hv,ff_lv,ss_rc_low,ff_rc_high
CROSSING_BENCHES := startup peak peak_loop buffer_loop offset

# The thresholds bench is long, so it runs at the crossing where the
# detector's hold is weakest alone. Both steps run when the first misses a
# row, and the make then fails at the end.
crossings: rtl $(GDS) check-tools
	@mkdir -p $(BUILD)
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(JOBS) --out $(BUILD)/runs/crossings | tee $(BUILD)/crossings.log || status=1; \
	signoff sim benches/crossings.toml thresholds --corner ff_lv --samples 0 \
	  -j $(JOBS) --out $(BUILD)/runs/crossings_thresholds | tee -a $(BUILD)/crossings.log || status=1; \
	exit $$status

# Taps after the swing falls from 500 to 250 mV, outside CI.
fall: check-tools
	@mkdir -p $(BUILD)
	set -o pipefail; signoff sim benches/fall.toml swing_fall --corner tt,ss,ff -j $(JOBS) \
	  --out $(BUILD)/runs/fall | tee $(BUILD)/fall.log

# Supply power of each block in data mode at zero trim, outside CI.
power: $(GDS) check-tools check-corner
	@mkdir -p $(BUILD)
	signoff sim benches/power.toml power --corner $(CORNER) --samples 0 --out $(BUILD)/runs/power \
	  > $(BUILD)/power.log 2>&1 || { cat $(BUILD)/power.log; exit 1; }
	@grep -E '^power_' $(BUILD)/runs/power/spec/power/$(CORNER)/command.log | sed 's/^/power: $(CORNER), /'

# ---------------------------------------------------------------------------
# controller through the stock flow
# ---------------------------------------------------------------------------
flow: check-tools
	signoff sim $(CONFIG) flow --out $(BUILD)/runs/flow

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
test: check-tools
	$(PYTHON) -m pytest -q tests
