CONFIG := signoff/runhush.toml
LIMITS := signoff/runhush.limits.toml
CORNERS := $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(LIMITS)", "rb"))["corner"]))')
BENCHES := integrate ota loop noise settle startup dac rstsync swing
CORNER ?= tt
SEED ?= 7
JOBS ?= $(shell nproc)

AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: setup size sim trim test signoff crossings layout model datasheet clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	command -v ngspice >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice >/dev/null
	python3 -m pip install -q -r requirements.txt
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed" >&2; exit 1; }

size:
	python3 -m runhush.size

sim: build/layout/runhush_ota.gds
	$(if $(filter $(CORNER),$(CORNERS)),,$(error unknown corner '$(CORNER)': the corners are $(CORNERS)))
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT) -j $(JOBS)

trim:
	python3 -m runhush.trim --seed $(SEED)

test:
	python3 -m pytest -q tests

signoff: build/layout/runhush_ota.gds
	signoff run $(CONFIG) -j $(JOBS)

# corner:temp:vdd, each run once outside CI
CROSSINGS := ss:-40:1.62 ss:-40:1.98 ff:85:1.62 ss:85:1.62 ff:-40:1.98 ss_rc_low:-40:1.62 ff_rc_high:85:1.98 \
	sf:-40:1.62 sf:-40:1.98 sf:85:1.62 sf:85:1.98 fs:-40:1.62 fs:-40:1.98 fs:85:1.62 fs:85:1.98
CROSSING_BENCHES := ota loop noise rstsync startup dac swing

crossings:
	@mkdir -p build/crossings; failed=; \
	for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; name=$${corner}_$${temp}C_$${vdd}V; \
	  echo "== $$name"; \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	    --out build/crossings/$$name -j $(JOBS) > build/crossings/$$name.log 2>&1 || failed="$$failed $$name"; \
	  grep '^row' build/crossings/$$name.log || tail -n 3 build/crossings/$$name.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a missed row or a failed run:$$failed" >&2; exit 1; fi

layout: build/layout/runhush_ota.gds
	signoff run signoff/runhush_ota.toml -j $(JOBS)

build/layout/runhush_ota.gds: layout/runhush_ota.py
	python3 layout/runhush_ota.py $@

model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
