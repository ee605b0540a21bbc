# ============================================================================
# Makefile   layouts, netlists, unit tests and sign-off
# ============================================================================

GDS    := build/gds
VENV   ?= build/venv
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# The checks and measurements draw nothing, so they are left out of the layouts' inputs.
MEASURES := $(addprefix src/sg13layout/,checks.py dnl.py search.py twotone.py)
LIBRARY  := $(filter-out $(MEASURES),$(wildcard src/sg13layout/*.py))
GALLERY := pair_small pair_large pair_w05 pair_w10 load_w05 load_w10 mirror_1to1 mirror_2to1 \
           dac3_array dac5_array

.PHONY: all layouts test unit rings signoff clean

all: layouts

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# Without PYTHON the project installs into a virtual environment of its own,
# because a distribution's python3 refuses pip installs. Its bin folder goes
# first on PATH, so that the python3 of the benches' scripts is the same one.
ifeq ($(origin PYTHON),undefined)
PYTHON    := $(abspath $(VENV))/bin/python
INSTALLED := $(VENV)/installed

$(PYTHON):
	python3 -m venv $(VENV)
else
# The stamp is named after the interpreter's prefix, so that another PYTHON
# gets its own install even when the stamp of python3 exists.
PYTHON_KEY := $(shell $(PYTHON) -c 'import hashlib, sys; print(hashlib.sha1(sys.prefix.encode()).hexdigest()[:10])')
INSTALLED  := build/installed-$(PYTHON_KEY)
endif

ifneq ($(findstring /,$(PYTHON)),)
export PATH := $(dir $(PYTHON)):$(PATH)
endif

$(INSTALLED): pyproject.toml | $(filter /%,$(PYTHON))
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(GDS)/buffer_core.gds $(GDS)/buffer.gds $(GDS)/dac5.gds $(GDS)/im2buf.gds $(GALLERY:%=$(GDS)/%.gds)

$(GDS)/buffer_core.gds: blocks/buffer_core/layout.py $(LIBRARY) | $(INSTALLED)
	@mkdir -p $(GDS)
	$(PYTHON) blocks/buffer_core/layout.py $@

$(GDS)/buffer.gds: blocks/buffer/layout.py $(LIBRARY) | $(INSTALLED)
	@mkdir -p $(GDS)
	$(PYTHON) blocks/buffer/layout.py $@

$(GDS)/dac5.gds: blocks/dac5/layout.py $(LIBRARY) | $(INSTALLED)
	@mkdir -p $(GDS)
	$(PYTHON) blocks/dac5/layout.py $@

$(GDS)/im2buf.gds: blocks/im2buf/layout.py blocks/buffer/layout.py blocks/dac5/layout.py $(LIBRARY) | $(INSTALLED)
	@mkdir -p $(GDS)
	$(PYTHON) blocks/im2buf/layout.py $@

$(GALLERY:%=$(GDS)/%.gds) &: gallery/layout.py $(LIBRARY) | $(INSTALLED)
	@mkdir -p $(GDS)
	$(PYTHON) gallery/layout.py $(GDS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit rings signoff

unit: layouts $(INSTALLED)
	$(PYTHON) -m pytest -q -rxX tests

BUFFER_RINGS := --ring buffer_pair:p:VSS --ring buffer_load:n:VDD
DAC_RINGS    := --ring dac5_units_sinks:p:VSS --ring dac5_units_cascodes:p:VSS --ring dac5_switches:p:VSS \
                --ring dac5_drivers_n:p:VSS --ring dac5_drivers_p:n:VDD --ring dac5_railb:p:VSS \
                --ring dac5_ref:p:VSS --ring dac5_copy:p:VSS --ring dac5_casc:p:VSS --ring dac5_cbias:p:VSS \
                --ring dac5_pcopy:n:VDD

rings: $(GDS)/buffer_core.gds $(GDS)/buffer.gds $(GDS)/dac5.gds $(GDS)/im2buf.gds $(INSTALLED)
	$(PYTHON) -m sg13layout.checks rings $(GDS)/buffer.gds --top buffer $(BUFFER_RINGS)
	$(PYTHON) -m sg13layout.checks rings $(GDS)/buffer_core.gds --top buffer_core --ring buffer_core_pair:p:VSS --ring buffer_core_load:n:VDD
	$(PYTHON) -m sg13layout.checks rings $(GDS)/dac5.gds --top dac5 $(DAC_RINGS)
	$(PYTHON) -m sg13layout.checks rings $(GDS)/im2buf.gds --top im2buf $(BUFFER_RINGS) $(DAC_RINGS)

signoff: layouts
	signoff run signoff/library.toml
	signoff run signoff/im2buf.toml

clean:
	rm -rf build
