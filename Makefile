# ============================================================================
# Makefile   layouts, netlists, unit tests and sign-off
# ============================================================================

PYTHON ?= python3
GDS    := build/gds
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

LIBRARY := $(wildcard src/sg13layout/*.py)
GALLERY := pair_small pair_large

.PHONY: all layouts test unit signoff clean

all: layouts

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(GDS)/buffer_core.gds $(GALLERY:%=$(GDS)/%.gds)

$(GDS)/buffer_core.gds: blocks/buffer_core/layout.py $(LIBRARY)
	@mkdir -p $(GDS)
	$(PYTHON) blocks/buffer_core/layout.py $@

$(GALLERY:%=$(GDS)/%.gds) &: gallery/layout.py $(LIBRARY)
	@mkdir -p $(GDS)
	$(PYTHON) gallery/layout.py $(GDS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit: layouts
	$(PYTHON) -m pytest -q -rxX tests

signoff: layouts
	signoff run signoff/library.toml
	signoff run signoff/im2buf.toml

clean:
	rm -rf build
