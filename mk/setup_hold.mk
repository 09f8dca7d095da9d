SETUP_HOLD_ARGS ?=

# setup and hold of every input on the reduced macro, run by hand and never by CI
.PHONY: setup-hold
setup-hold: all
	python3 scripts/setup_hold.py run $(SETUP_HOLD_ARGS)
