CROSSINGS_ARGS ?=

# crossings of the corners, run by hand and never by CI
.PHONY: crossings
crossings: all
	python3 scripts/crossings.py $(CROSSINGS_ARGS)
