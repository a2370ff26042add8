# =============================================================================
# Makefile  Main job, tests and generated files of vref
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all test pytest signoff kit-rules nodeset npn plots clean

# -----------------------------------------------------------------------------
# Main job: the macro at the typical corner
# -----------------------------------------------------------------------------
all: layout
	$(SIM) vbe_fit --corner typ
	$(SIM) function --corner typ
	$(SIM) trim_tc --corner typ --samples 0
	PYTHONPATH=. $(PYTHON) scripts/curve.py
	$(SIM) supply --corner typ
	$(SIM) loop --corner typ

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: pytest kit-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

kit-rules: layout
	$(PYTHON) -m vref.kit_rules build/gds/vref_core.gds

signoff: layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Generated files
# -----------------------------------------------------------------------------
nodeset:
	$(PYTHON) scripts/make_nodeset.py

npn:
	$(PYTHON) spice/gen_npn_array.py

# Core layout, and its datasheet picture
.PHONY: layout layout-plot

layout:
	$(PYTHON) layout/vref_core.py

layout-plot: layout
	$(PYTHON) layout/plot_core.py

# Committed datasheet plot, from the trim_tc run of the main job
plots: all layout-plot
	PYTHONPATH=. $(PYTHON) scripts/curve.py --plot doc/vref_temperature.png

clean:
	rm -rf build
