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
PYTHON  ?= python3
JOBS    ?= 2
SAMPLES ?= 2

.PHONY: all rtl typical cal test sweep layout model check-corner check-tools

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
typical: rtl check-tools
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) slicer --corner tt --at rate=250e6 -j $(JOBS) --out $(BUILD)/runs/typical | tee $(BUILD)/typical.log
	@grep -E 'errors=' $(BUILD)/typical.log >/dev/null || { echo "make: the slicer printed no error count" >&2; exit 1; }

# Two fixed-seed mismatch samples, so that the comparators have offsets to trim.
cal: rtl check-tools check-corner
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/runs/cal
	@for log in $(BUILD)/runs/cal/spec/cal/$(CORNER)_sample_*/command.log; do \
	  echo "$$(basename $$(dirname $$log)):"; \
	  grep -E '^(trim|offset)_' $$log | sed 's/^/  /' || { echo "make: $$log has no figures" >&2; exit 1; }; \
	done

sweep layout model:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 1

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
test: check-tools
	$(PYTHON) -m pytest -q tests
