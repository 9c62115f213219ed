PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
BENCHES := frontend dline ring tuning carry sampler deser reset reset_runt edge_count idle model

.PHONY: deps lane logic skew skew-seeds crossed test signoff channel devtables $(BENCHES)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

logic: deps
	signoff sim $(CONFIG) logic

skew: deps
	signoff sim signoff/lane.toml skew --corner $(CORNER)

# Outside CI: the skew bench over all five mismatch seeds.
skew-seeds: deps
	SKEW_SEEDS=5 signoff sim signoff/lane.toml skew --corner $(CORNER) --out build/skew_seeds/$(CORNER)

# CROSSED CORNERS
# Outside CI: each block bench once at the crossings of devices against temperature and supply
# that the specification's ranges allow. The passives' crossings are not here: signoff refuses
# --at rscale and --at cscale on a deck that uses them only inside its cells.
CROSSED_DEVICES := frontend sampler deser dline ring tuning carry reset reset_runt edge_count idle

crossed:
	signoff sim $(CONFIG) $(CROSSED_DEVICES) --corner ss --at temp=0 --out build/crossed/ss_cold
	signoff sim $(CONFIG) $(CROSSED_DEVICES) --corner ff --at temp=105 --at vdd=0.665 --out build/crossed/ff_hot_low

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
