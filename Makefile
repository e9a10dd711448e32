ROOT := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: rtl layout extracted layout-png calibrate capacitors test signoff

rtl:
	bash scripts/build_rtl.sh

layout:
	$(PYTHON_EXE) layout/cdcta_core.py build/gds/cdcta_core.gds

extracted: layout
	signoff extract signoff/cdcta_core.toml cdcta_core
	python3 scripts/merge_fingers.py build/extracted/cdcta_core.spice build/extracted/cdcta_core_merged.spice

calibrate: rtl extracted
	signoff sim signoff/causal_trim.toml calibrate --corner tt

capacitors:
	python3 -c "import numpy" 2>/dev/null || python3 -m pip install --quiet numpy
	python3 scripts/time_constants.py design/filter.toml

test: rtl
	python3 -c "import pytest, numpy" 2>/dev/null || python3 -m pip install --quiet pytest numpy
	bash tests/logic/run.sh
	python3 -m pytest -q tests

signoff: rtl extracted
	signoff run signoff/cdcta_core.toml
	signoff run signoff/causal_trim.toml
	cat signoff/pending

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/cdcta_core.gds doc/plots/cdcta_core_layout.png
