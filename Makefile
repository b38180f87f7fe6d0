# cleom build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/cleom.toml
CORNER ?= typical

.PHONY: all channel circuits test lane lane-committed lane-sweep signoff clean

all: channel circuits

channel: channel/channel.sp channel/channel_22db.sp

channel/channel.sp channel/loss.png channel/channel_22db.sp channel/loss_22db.png &: channel/build.py channel/model.py
	$(PYTHON) channel/build.py

include mk/pi.mk
include mk/logic.mk

circuits: pi

test: all
	$(PYTHON) -m pytest -q

lane: all
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane alone on the committed codes of benches/lane_codes.toml
lane-committed: all
	signoff sim benches/long.toml lane_committed --corner $(CORNER) --out build/long/lane_committed-$(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# recorded CTLE code sweep on pulse runs of the transistor lane, typical corner
SWEEP_CODES ?= 2 5 8 11 14
lane-sweep: all
	mkdir -p build
	for code in $(SWEEP_CODES); do \
	  LANE_CTLE=$$code LANE_PULSE_ONLY=1 signoff sim benches/long.toml lane_committed --corner typical \
	    --out build/long/lane-sweep-$$code; \
	done | tee build/lane-sweep.txt

# monitor-path check and comparator at speed, too long for CI; results recorded in doc/monitor.rst
.PHONY: monitor comp-speed
monitor: all
	signoff sim benches/long.toml monitor --corner $(CORNER) --out build/long/monitor-$(CORNER)

comp-speed: all
	signoff sim benches/long.toml comp_speed --corner $(CORNER) --out build/long/comp_speed-$(CORNER)
