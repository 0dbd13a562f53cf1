# Lonchop
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: regulation test pytest signoff

# Run the regulator's main bench at one corner
regulation:
	signoff sim signoff/lonchop.toml regulation --corner $(CORNER)

# Run the unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done
