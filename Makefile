SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build array seq signoff pytest test crossings tail clean

all: build
	signoff sim signoff/penrill.toml enable --corner tt

build: array seq

array:
	mkdir -p build
	$(PYTHON) scripts/gen_array.py build/penrill_array.sp
	cmp build/penrill_array.sp spice/penrill_array.sp

seq:
	bash scripts/build_seq.sh

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest

crossings: build
	bash scripts/crossings.sh 2>&1 | tee build/crossings.txt; exit $${PIPESTATUS[0]}

# tail of the code-31 current after the settle switch opens, about 300 us a corner, outside CI
tail: build
	for corner in tt ss_cold ss_hot ff_hot; do signoff sim signoff/penrill.toml tail --corner $$corner || exit 1; done

clean:
	rm -rf build spec
