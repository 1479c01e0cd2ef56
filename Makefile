# ----------------------------------------------------------------------------
# Makefile   environments, build, extraction and signoff of Abirs
# ----------------------------------------------------------------------------

PYENV_ROOT ?= /root/.pyenv
PYTHON311 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.11*/bin/python3.11) /usr/bin/python3.11)
PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) /usr/bin/python3.12)
VENV      := .venv
KPEX_VENV := .venv-kpex
KPEX_PIN  := klayout-pex==0.6.12
PY        := $(VENV)/bin/python
UV        := $(VENV)/bin/uv
CONFIGS   := $(wildcard signoff/*.toml)
SIGNOFF   := $(filter-out %.limits.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# uv reads the system's certificate bundle only through this variable
SYSTEM_CERTS := $(wildcard /etc/ssl/certs/ca-certificates.crt)
ifneq ($(SYSTEM_CERTS),)
export SSL_CERT_FILE ?= $(SYSTEM_CERTS)
endif

.PHONY: all env build test signoff check-loss check-straps datasheet \
        cap-report layout-png clean

all: build signoff

# ----------------------------------------------------------------------------
# Environments
# ----------------------------------------------------------------------------

env: $(VENV)/.done $(KPEX_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q -e '.[test]'
	touch $@

$(KPEX_VENV)/.done: $(VENV)/.done
	$(UV) venv -q --python-preference only-system -p $(PYTHON312) $(KPEX_VENV)
	VIRTUAL_ENV=$(KPEX_VENV) $(UV) pip install -q $(KPEX_PIN)
	touch $@

# ----------------------------------------------------------------------------
# Build and checks
# ----------------------------------------------------------------------------

DESIGNS := designs/ka_cells.toml designs/spdt_ka.toml

build: env
	@for design in $(DESIGNS); do \
	    echo "== abirs build $$design"; \
	    $(PY) -m abirs build $$design || exit 1; \
	done

test: $(VENV)/.done
	$(PY) -m pytest -q

# The benches' post scripts run as python3 and import abirs.
signoff: env
	@status=0; for config in $(SIGNOFF); do \
	    echo "== signoff run $$config"; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -v $$config \
	        || status=1; \
	    values=build/signoff/$$(basename $$config .toml)/spec/values.csv; \
	    if [ -f $$values ]; then cat $$values; fi; \
	done; exit $$status

# Loss at 30 GHz on the project's own extraction, the check of the
# shunt_short_loss fault
check-loss: env
	$(PY) -m abirs check-loss

# S-parameter rows with the strap and ground-return inductance added to the
# project's extraction; misses are listed in signoff/pending
check-straps: env
	$(PY) -m abirs check-straps

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# tables and plots of doc/spdt_ka.rst from a signed-off build; RUN names the
# CI run that made it
BUILD ?= build
datasheet: env
	@test -n "$(RUN)" || { echo "make datasheet needs RUN=..."; exit 2; }
	$(PY) -m abirs.datasheet --build $(BUILD) --run "$(RUN)"

cap-report: build
	$(PY) -m abirs.capreport designs/ka_cells.toml spiral_test switch_cell \
	    --output doc/extraction_ka_cells.rst
	$(PY) -m abirs.capreport designs/spdt_ka.toml spdt_ka --cut spdt_ka \
	    --output doc/extraction_spdt_ka.rst

# klayout's PCell and macro code writes into the temporary folder
layout-png: build
	mkdir -p build/png/tmp
	TMPDIR=$(CURDIR)/build/png/tmp klayout -zz -rd gds=build/gds/spdt_ka.gds \
	    -rd png=doc/spdt_ka_layout.png -r doc/layout_png.py

clean:
	rm -rf build
