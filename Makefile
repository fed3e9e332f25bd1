# Makefile  zanda-mixer benches, tests and sign-off

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/zanda_mixer.toml

.PHONY: all sim test unit signoff pending blocks clean

all: test

# main bench at typical: the whole circuit from power-down
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) gain --corner tt

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# everything CI runs: unit tests, then sign-off of each configuration
test: unit signoff pending

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# block benches, outside CI
CORNER ?= tt
blocks:
	for b in blk_lvlup blk_lolim blk_wcomp; do \
	  $(SIGNOFF) sim benches/blocks.toml $$b --corner $(CORNER); done

clean:
	rm -rf build
