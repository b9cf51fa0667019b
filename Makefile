VENV := build/venv
PYTHON := $(VENV)/bin/python
CORES := $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all convert tables test pytest signoff clean

all: convert

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the whole circuit locks and converts at the typical corner
convert: $(VENV)/ready
	signoff sim signoff/anktick.toml convert --corner typical

tables: $(VENV)/ready
	$(PYTHON) -m anktick.tables tables

test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff exits non-zero on SIGNOFF FAIL or ERROR
signoff: $(VENV)/ready
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config -j $(CORES); \
	done

clean:
	rm -rf build
