CONFIG := signoff/barreg.toml
BENCHES := pattern_fast pattern_slow access_fast access_slow droop write hold_snm leakage contention
CORNERS := tt ss ff sf fs
BENCH ?= pattern_fast
CORNER ?= tt

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/setup_hold.mk

.PHONY: all body stimulus sim test signoff clean

all: logic slice column

body:
	python3 scripts/body.py

stimulus:
	python3 -m barreg.pattern

sim: all
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "sim: no bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "sim: no corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# the read model over the whole supply and temperature range, run by hand and never by CI
.PHONY: model-sweep
model-sweep: all
	python3 scripts/model_sweep.py
