# ermlc: 2.4 GHz complementary LC VCO on sky130A
# make sim     simulate the whole VCO at the typical corner and print its figures
# make check   the Python tests (estimators, bench posts, locus, inductor model)
# make test    check, then signoff run on every configuration, then the pending list (CI)
# make locus   the Cv-Wn design locus: sizes and doc/locus.png

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim check test signoff pending locus clean

sim:
	signoff sim signoff/ermlc.toml osc --corner tt

check:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: check signoff pending

locus:
	$(PYTHON) -m ermlc.locus --out doc/locus.png

clean:
	rm -rf build
