PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL_BENCHES := dc ac noise loop supply function

.PHONY: all gmid size test typical signoff pending ci clean

all: gmid size

# gm/ID tables and the sizing printout
gmid:
	$(PYTHON) -m sizing.gmid --out build/gmid

size: gmid
	$(PYTHON) -m sizing.size --tables build/gmid

test:
	$(PYTHON) -m pytest -q tests

# whole front end at typical, every figure printed
typical:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/abovefloor.toml $$bench --corner tt || exit 1; \
	done

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
		$(PYTHON) -m measure.runcheck build/signoff/$$(basename $$config .toml) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

ci: all test signoff pending

clean:
	rm -rf build
