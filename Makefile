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

.PHONY: all env build test signoff cap-report clean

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

build: env
	$(PY) -m abirs build designs/ka_cells.toml

test: $(VENV)/.done
	$(PY) -m pytest -q

signoff: env
	@status=0; for config in $(SIGNOFF); do \
	    echo "== signoff run $$config"; \
	    signoff run -v $$config || status=1; \
	    values=build/signoff/$$(basename $$config .toml)/spec/values.csv; \
	    if [ -f $$values ]; then cat $$values; fi; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

cap-report: build
	$(PY) -m abirs.capreport designs/ka_cells.toml spiral_test switch_cell \
	    --output doc/extraction_ka_cells.rst

clean:
	rm -rf build
