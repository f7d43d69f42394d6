CONFIG := signoff/runhush.toml
LIMITS := signoff/runhush.limits.toml
CORNERS := $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(LIMITS)", "rb"))["corner"]))')
BENCHES := integrate ota loop noise settle startup dac rstsync
CORNER ?= tt
SEED ?= 7
JOBS ?= $(shell nproc)

AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: setup size sim trim test signoff layout model datasheet clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	command -v ngspice >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice >/dev/null
	python3 -m pip install -q -r requirements.txt
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed" >&2; exit 1; }

size:
	python3 -m runhush.size

sim:
	$(if $(filter $(CORNER),$(CORNERS)),,$(error unknown corner '$(CORNER)': the corners are $(CORNERS)))
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT) -j $(JOBS)

trim:
	python3 -m runhush.trim --seed $(SEED)

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
