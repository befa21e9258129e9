# nentsd: sign-off and the typical temperature sweep
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: sweep test unit signoff sim blocks clean

sweep:
	signoff sim signoff/nentsd.toml derate --corner typical
	signoff sim signoff/nentsd.toml otp --corner typical --samples 0
	$(PYTHON) scripts/curve.py build/signoff/nentsd.sim.derate/spec/derate

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=sink CORNER=typical
sim:
	signoff sim signoff/nentsd.toml $(BENCH) --corner $(or $(CORNER),typical)

# each block alone with its own short bench
blocks:
	for block in ptat otp_cmp derate sink; do \
	  signoff sim benches/blocks/blocks.toml blk_$$block --corner $(or $(CORNER),typical) || exit 1; \
	done

clean:
	rm -rf build
