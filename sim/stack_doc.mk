# Document of stack_clamp_3v3: make stack-doc, after make build BLOCKS=stack_clamp_3v3 and its sign-off

TCLSH ?= tclsh
PYTHON ?= python3

# Keep the includer's default goal; this file may be included before its first rule.
stack_doc_default_goal := $(.DEFAULT_GOAL)
stack_doc_makefile := $(lastword $(MAKEFILE_LIST))

.PHONY: stack-doc

# From scratch every time; the inputs are read before the plot is drawn
stack-doc:
	rm -rf build/stack_doc
	$(TCLSH) sim/stack_doc.tcl collect
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
		python='$(PYTHON)'; \
	else \
		python=build/venv/bin/python; \
		if ! $$python -c 'import matplotlib' 2>/dev/null; then \
			echo "stack-doc: matplotlib is not importable; installing it into build/venv"; \
			$(PYTHON) -m venv build/venv && \
			build/venv/bin/pip install --no-cache-dir --disable-pip-version-check --quiet matplotlib || exit 1; \
		fi; \
	fi; \
	MPLCONFIGDIR=$(CURDIR)/build/stack_doc/matplotlib $$python plots/stack_sweep.py build/stack_doc/plot.tsv doc/stack_clamp_3v3/sweep.png
	$(TCLSH) sim/stack_doc.tcl write

ifneq ($(stack_doc_makefile),$(firstword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := $(stack_doc_default_goal)
endif
