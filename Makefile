CONFIG := signoff/detector.toml
PYTHON := python3
DEPS := build/deps.stamp

.PHONY: run test deps signoff clean

# channel at typical, 5 uA tone on 200 uA DC: prints idd_ua and reading_mv
run: $(DEPS)
	signoff sim $(CONFIG) supply --corner tt

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Python packages from pyproject.toml; the stamp keeps pip off the network
# until pyproject.toml changes
deps: $(DEPS)

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p $(dir $@)
	touch $@

clean:
	rm -rf build
