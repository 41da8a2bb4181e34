# withinfabric_dll: the project's targets. Every bench runs through the
# project's sign-off command (`signoff`), which gives it the corner's models.
#
#   make loop CORNER=tt FREF=400e6   the whole loop on transistors (main job)
#   make blocks CORNER=ss            block benches at one corner
#   make test                        what CI runs: the logic bench and the
#                                    whole sign-off (signoff run), then the
#                                    pending list
SHELL := /bin/bash
CORNER ?= tt
FREF   ?= 400e6
CORNERS := tt ss ff
BLOCK_BENCHES := line pfd bbpd pump doubler pi
CONFIG := signoff/dll.toml

-include rtl/cosim.mk

.PHONY: loop blocks test check-args signoff pending help

help:
	@sed -n '1,12p' Makefile

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@python3 -c "import sys; f=float('$(FREF)'); sys.exit(0 if 300e6 <= f <= 400e6 else 1)" 2>/dev/null || \
	  { echo "make: FREF '$(FREF)' is outside the reference range, 300e6 to 400e6 (300 to 400 MHz)" >&2; exit 2; }

loop: check-args
	LOOP_FREF=$(FREF) signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: check-args
	@set -e; for b in $(BLOCK_BENCHES); do \
	  echo "== bench $$b at $(CORNER)"; \
	  signoff sim $(CONFIG) $$b --corner $(CORNER); done

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

test: cosim
	@mkdir -p build
	@set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	  rc=$$?; $(MAKE) --no-print-directory pending; \
	  if tail -n 1 build/signoff-run.log | grep -q "SIGNOFF FAIL\|SIGNOFF ERROR"; then exit 1; fi; exit $$rc
