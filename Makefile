# ascwakedriver

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test signoff check clean

# main job: one duty cycle of the whole macro at the typical corner
sim:
	signoff sim signoff/ascwakedriver.toml cycle --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, then the open items
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@test -f signoff/pending
	@echo "open items in signoff/pending:"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "none"

check: test signoff

clean:
	rm -rf build spec
