PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
BENCHES := frontend dline ring tuning sampler deser reset

.PHONY: lane test signoff channel devtables $(BENCHES)

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m rxlane.channel

devtables:
	$(PYTHON) -m rxlane.devtables

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
