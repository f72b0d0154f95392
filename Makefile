CONFIG := signoff/detector.toml
PYTHON := python3
DEPS := build/deps.stamp
GDS := build/gds/mult_core.gds

.PHONY: run test deps layout layout-png signoff clean

# channel at typical, 5 uA tone on 200 uA DC: prints idd_ua and reading_mv
run: $(DEPS) $(GDS)
	signoff sim $(CONFIG) supply --corner tt

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) $(GDS)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# drawn mult_core, simulated extracted by every channel bench
layout: $(GDS)

$(GDS): layout/mult_core.py $(DEPS)
	$(PYTHON) layout/mult_core.py $@

layout-png: $(GDS)
	$(PYTHON) layout/plot.py $< doc/mult_core_layout.png

# Python packages from pyproject.toml; the stamp keeps pip off the network
# until pyproject.toml changes
deps: $(DEPS)

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test,layout]"
	mkdir -p $(dir $@)
	touch $@

clean:
	rm -rf build
