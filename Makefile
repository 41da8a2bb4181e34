SHELL := /bin/bash
CORNER ?= tt
FREF   ?= 400e6
CORNERS := tt ss ff
BLOCK_BENCHES := line pfd bbpd pump sampler doubler pi
CONFIG := signoff/dll.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYREQ := build/requirements.stamp

-include rtl/cosim.mk

.PHONY: loop blocks model test unit check-args signoff pending requirements help

help:
	@echo "make loop CORNER=tt FREF=400e6   the whole loop on transistors"
	@echo "make blocks CORNER=ss            block benches at one corner"
	@echo "make model                       model bench at tt, ss, ff; writes model/fits/*.svh"
	@echo "make test                        logic library, every sign-off configuration, pending list"

# python packages, installed once
requirements: $(PYREQ)

$(PYREQ): requirements.txt
	@mkdir -p build
	python3 -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	@touch $@

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@python3 -c "import sys; f=float('$(FREF)'); sys.exit(0 if 300e6 <= f <= 400e6 else 1)" 2>/dev/null || \
	  { echo "make: FREF '$(FREF)' is outside the reference range, 300e6 to 400e6 (300 to 400 MHz)" >&2; exit 2; }

# the run's rows are judged by signoff; the exit status says whether the loop locked
loop: check-args requirements cosim
	@rm -rf build/loop-$(CORNER)
	-LOOP_FREF=$(FREF) signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop-$(CORNER)
	@python3 benches/loop_report.py build/loop-$(CORNER)

blocks: check-args requirements
	@set -e; for b in $(BLOCK_BENCHES); do \
	  echo "== bench $$b at $(CORNER)"; \
	  signoff sim $(CONFIG) $$b --corner $(CORNER); done

# the model bench at each corner; each run's fitted parameters become model/fits/CORNER.svh,
# also when a row is missed there (the exit status says so)
model: requirements
	@rc=0; for c in $(CORNERS); do \
	  rm -rf build/sim/model-$$c; \
	  signoff sim $(CONFIG) model --corner $$c --out build/sim/model-$$c || rc=1; \
	  f=build/sim/model-$$c/spec/model/$$c/model/fit.svh; \
	  if [ -f $$f ]; then cp $$f model/fits/$$c.svh; else echo "make: the model bench wrote no fit at $$c" >&2; rc=1; fi; \
	done; exit $$rc

signoff: requirements cosim
	@for c in $(CONFIGS); do signoff run $$c; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

# tests of the project's own measurements
unit: requirements
	python3 -m unittest discover -s tests -t . -q

# every configuration is run; the verdicts are judged after the pending list
test: requirements cosim unit
	@mkdir -p build
	@rc=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  signoff run $$c 2>&1 | tee build/signoff-$$n.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  last=$$(tail -n 1 build/signoff-$$n.log); echo "$$n: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1;; esac; \
	done; exit $$rc
