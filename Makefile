# Flenbit flows. Every target installs its venv on first use.
PY312 ?= $(shell ls -d $$HOME/.pyenv/versions/3.12*/bin/python 2>/dev/null | head -1)
PYBASE ?= $(if $(PY312),$(PY312),python3)
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv generate characterise check check-long faults mc-long drv-mc test clean

all: characterise

$(VENV)/.done: requirements.txt
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y ngspice)
	$(PYBASE) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

generate: venv
	$(PY) -m flenbit generate

# main job: generate and characterise every variant at tt
characterise: generate
	$(PY) -m flenbit check --corners tt --report reports/check_tt.txt

# short form at every corner (what CI runs)
check: generate
	$(PY) -m flenbit check --report reports/check_corners.txt

# long form: 800-point sweeps, DRV to 1 mV, every corner
check-long: generate
	$(PY) -m flenbit check --long --json build/figures_long.json --report build/check_long.txt

# >= 1000-sample mismatch Monte Carlo per variant against the tail model (reports/mc_long.md)
mc-long: venv
	$(PY) -m flenbit mc-long -n 3000

# DRV under mismatch per variant, corner and temperature (reports/drv_5sigma.md)
drv-mc: venv
	$(PY) -m flenbit drv-mc

faults: venv
	$(PY) -m flenbit faults

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
