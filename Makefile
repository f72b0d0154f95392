CONFIG := signoff/detector.toml
PYTHON_EXE ?= python3

.PHONY: run test signoff clean layout layout-png

# channel at typical, 5 uA tone on 200 uA DC: prints idd_ua and reading_mv
run:
	signoff sim $(CONFIG) supply --corner tt

test:
	python3 -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

layout: build/gds/mult_core.gds

build/gds/mult_core.gds: layout/mult_core.py
	$(PYTHON_EXE) layout/mult_core.py $@

layout-png: build/gds/mult_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/mult_core_layout.png

clean:
	rm -rf build
