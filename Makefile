# =============================================================================
# Makefile  Main job, tests and generated files of vref
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
SIM     := signoff sim $(CONFIG)
BLOCKS  := vref_core vref_opamp vref_trim vref_curv vref_bias vref_startup

.PHONY: all test pytest signoff kit-rules nodeset npn plots clean

# -----------------------------------------------------------------------------
# Main job: the macro at the typical corner
# -----------------------------------------------------------------------------
all: layout
	$(SIM) vbe_fit --corner typ
	$(SIM) function --corner typ
	$(SIM) trim_tc --corner typ --samples 0
	PYTHONPATH=. $(PYTHON) scripts/plots.py --table build/signoff/vref.sim.trim_tc/spec/trim_tc/typ
	$(SIM) supply --corner typ
	$(SIM) loop --corner typ

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: pytest kit-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

kit-rules: layout
	@for block in $(BLOCKS); do \
		echo "kit rules on $$block"; \
		$(PYTHON) -m vref.kit_rules build/gds/$$block.gds || exit 1; \
	done

# The commit of the run is recorded first, for the footers of the plots
signoff: layout
	@mkdir -p build
	@commit=$$(git rev-parse --short HEAD) && \
	if [ -n "$$(git status --porcelain)" ]; then commit=$$commit-dirty; fi && \
	echo $$commit > build/signoff_run.txt && \
	echo "signoff run of commit $$commit"
	@scripts/signoff_all.sh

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
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

layout-plot: layout
	@for block in $(BLOCKS); do $(PYTHON) layout/plot_block.py $$block || exit 1; done

# Datasheet plots, from the run folders of the last make signoff
plots: layout-plot
	PYTHONPATH=. $(PYTHON) scripts/plots.py

# Model sweeps over temperature and trim code at every corner, into doc/model_sweeps.rst
.PHONY: sweeps

sweeps: layout
	PYTHONPATH=. $(PYTHON) scripts/sweeps.py --command "make sweeps"

# Datasheet tables, from the run folders of the last make signoff
.PHONY: datasheet-tables

datasheet-tables:
	PYTHONPATH=. $(PYTHON) scripts/datasheet_table.py
	PYTHONPATH=. $(PYTHON) scripts/model_terms.py build/signoff/vref/spec/model/typ \
		--name "the model bench's typ run of the signoff run of commit $$(cat build/signoff_run.txt)"

clean:
	rm -rf build
