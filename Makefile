ROOT := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: rtl calibrate test signoff

rtl:
	bash scripts/build_rtl.sh

calibrate: rtl
	signoff sim signoff/causal_trim.toml calibrate --corner tt

test: rtl
	bash tests/logic/run.sh
	python3 -m pytest -q tests

signoff: rtl
	signoff run signoff/causal_trim.toml
	cat signoff/pending
