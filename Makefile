#===============================================================================
# Makefile   build, test and sign-off targets for monsil
#===============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/monsil.toml
CORNER  ?= tt
RATIO   ?= 0.0
export PATH := $(abspath $(VENV)/bin):$(PATH)

.PHONY: setup test conversion standby bench signoff clean

#-------------------------------------------------------------------------------
# Environment
#-------------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

#-------------------------------------------------------------------------------
# Tests of the project's own measurements
#-------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

#-------------------------------------------------------------------------------
# Benches, one corner at a time (CORNER=tt, slow or fast, RATIO for conversion)
#-------------------------------------------------------------------------------
conversion: setup
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at ratio=$(RATIO) --samples 0

standby: setup
	signoff sim $(CONFIG) standby --corner fast --samples 0

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

#-------------------------------------------------------------------------------
# Sign-off of every configuration
#-------------------------------------------------------------------------------
signoff: setup
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
