#===============================================================================
# Makefile   build, test and sign-off targets for monsil
#===============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/monsil.toml
CORNER  ?= tt
RATIO   ?= 0.0
export PATH := $(abspath $(VENV)/bin):$(PATH)

.PHONY: setup test conversion standby bench fullscale crossings layout signoff clean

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
# Verification outside CI
#-------------------------------------------------------------------------------
# full scale under mismatch at the slow corner, 16 fixed-seed samples each
fullscale: setup
	signoff sim $(CONFIG) conversion --corner slow --at ratio=-0.8 --samples 16
	signoff sim $(CONFIG) conversion --corner slow --at ratio=0.8 --samples 16

# each block bench once at the three crossing corners
crossings: setup
	@for bench in header phasegen comparator channel; do \
	  for corner in ss_cold_bcs ff_hot_wcs ss_hot; do \
	    signoff sim verify/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

#-------------------------------------------------------------------------------
# Drawn core, its GDS and its picture
#-------------------------------------------------------------------------------
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
	klayout -zz -r layout/plot.py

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
