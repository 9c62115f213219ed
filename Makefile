PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
BENCHES := frontend dline ring tuning sampler deser reset idle skew model

.PHONY: deps lane logic test signoff channel devtables $(BENCHES)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

logic: deps
	signoff sim $(CONFIG) logic

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

channel:
	$(PYTHON) -m rxlane.channel

devtables:
	$(PYTHON) -m rxlane.devtables

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
