PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
BENCHES := frontend dline ring tuning carry sampler deser reset idle model

.PHONY: deps lane logic skew test signoff channel devtables $(BENCHES)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

logic: deps
	signoff sim $(CONFIG) logic

skew: deps
	signoff sim benches/skew.toml skew --corner $(CORNER)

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
