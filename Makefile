SHELL := /bin/bash
CONFIG := signoff/runhush.toml
LIMITS := signoff/runhush.limits.toml
CORNERS := $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(LIMITS)", "rb"))["corner"]))')
BENCHES := integrate ota loop noise settle startup dac rstsync swing ripple chop chop_state chop_noise powerdown wake bias_switches
LEAVES := runhush_ota runhush_integrator runhush_trimdac runhush_bias
MERGED := $(LEAVES:%=build/merged/%.spice)
CORNER ?= tt
SEED ?= 7
JOBS ?= $(shell nproc)

AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: setup size sim trim test signoff merged crossings source-records ota-range layout model model-records \
	model-comparison datasheet clean

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	command -v ngspice >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq ngspice >/dev/null
	command -v iverilog >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq iverilog >/dev/null
	python3 -m pip install -q -r requirements.txt
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed" >&2; exit 1; }

size:
	python3 -m runhush.size

sim: merged
	$(if $(filter $(CORNER),$(CORNERS)),,$(error unknown corner '$(CORNER)': the corners are $(CORNERS)))
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT) -j $(JOBS)

trim:
	python3 -m runhush.trim --seed $(SEED) $(if $(filter 1,$(CHOP)),--chop)

test:
	python3 -m pytest -q tests

signoff: merged
	signoff run $(CONFIG) -j $(JOBS)

# the macro simulates each drawn leaf from Magic's extraction with its parallel fingers merged
merged: $(MERGED)

.SECONDARY: $(LEAVES:%=build/layout/%.gds) $(LEAVES:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice runhush/merge.py
	python3 -m runhush.merge $< $@

# corner:temp:vdd, each run once outside CI
CROSSINGS := ss:-40:1.62 ss:-40:1.98 ff:85:1.62 ss:85:1.62 ff:-40:1.98 ss_rc_low:-40:1.62 ff_rc_high:85:1.98 \
	sf:-40:1.62 sf:-40:1.98 sf:85:1.62 sf:85:1.98 fs:-40:1.62 fs:-40:1.98 fs:85:1.62 fs:85:1.98
CROSSING_BENCHES := ota loop noise rstsync startup dac swing

crossings: merged
	@mkdir -p build/crossings; failed=; \
	for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; name=$${corner}_$${temp}C_$${vdd}V; \
	  echo "== $$name"; \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	    --out build/crossings/$$name -j $(JOBS) > build/crossings/$$name.log 2>&1 || failed="$$failed $$name"; \
	  grep '^row' build/crossings/$$name.log || tail -n 3 build/crossings/$$name.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a missed row or a failed run:$$failed" >&2; exit 1; fi

RECORD_CORNERS := tt ss ff

# vin source sweep at each corner, then a few points with large time constants after settle cycles (rsource:csource:cycles)
SOURCE_RESISTANCES := 10,100,300,1k,3k,10k,30k,100k
SOURCE_CAPACITANCES := 0,10p,100p,1n
SOURCE_SETTLED := 30k:100p:15 10k:1n:50 100k:100p:40

source-records: merged
	@mkdir -p build/records/source doc/records; \
	for corner in $(RECORD_CORNERS); do \
	  echo "== $$corner"; \
	  signoff sim bench/records.toml source --corner $$corner --at rsource=$(SOURCE_RESISTANCES) --at csource=$(SOURCE_CAPACITANCES) \
	    --out build/records/source/$$corner -j 3 > build/records/source/$$corner.log 2>&1; \
	  tail -n 1 build/records/source/$$corner.log; \
	done; \
	for point in $(SOURCE_SETTLED); do \
	  rsource=$${point%%:*}; rest=$${point#*:}; csource=$${rest%%:*}; settle=$${rest#*:}; name=settled_$${rsource}_$${csource}; \
	  echo "== $$name"; \
	  signoff sim bench/records.toml source --corner $$(echo $(RECORD_CORNERS) | tr ' ' ,) --at rsource=$$rsource --at csource=$$csource \
	    --at settle=$$settle --out build/records/source/$$name -j 3 > build/records/source/$$name.log 2>&1; \
	  tail -n 1 build/records/source/$$name.log; \
	done
	python3 -m runhush.source impedance --corners "$(RECORD_CORNERS)" --rsource $(SOURCE_RESISTANCES) \
	  --csource $(SOURCE_CAPACITANCES) --settled "$(SOURCE_SETTLED)" --logs build/records/source \
	  --values $(SIGNOFF_RUN)/runhush/spec/values.csv --csv doc/records/source_impedance.csv --md doc/records/source_impedance.md

OTA_RANGE_TEMPS := -40,27,85
OTA_RANGE_SUPPLIES := 1.62,1.8,1.98

ota-range: merged
	@mkdir -p build/records/ota_range doc/records; \
	for corner in $(RECORD_CORNERS); do \
	  echo "== $$corner"; \
	  signoff sim bench/records.toml ota_range --corner $$corner --at temp=$(OTA_RANGE_TEMPS) --at vdd=$(OTA_RANGE_SUPPLIES) \
	    --out build/records/ota_range/$$corner -j 3 > build/records/ota_range/$$corner.log 2>&1; \
	  tail -n 1 build/records/ota_range/$$corner.log; \
	done
	python3 -m runhush.source gain-range --corners "$(RECORD_CORNERS)" --temp=$(OTA_RANGE_TEMPS) --vdd $(OTA_RANGE_SUPPLIES) \
	  --logs build/records/ota_range --csv doc/records/ota_gain_range.csv

layout: merged
	@for cell in $(LEAVES); do echo "== $$cell"; signoff run signoff/$$cell.toml -j $(JOBS) | tail -n 1; \
	  [ "$${PIPESTATUS[0]}" -eq 0 ] || exit 1; done

build/layout/%.gds: layout/%.py layout/draw.py
	python3 $< $@

# the dac's unit counts come from its netlist generator
build/layout/runhush_trimdac.gds: netlist/trimdac.py

MODEL_RUN ?= build/signoff/runhush/spec/model/tt/command.log

model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -s runhush_tb -o build/model/runhush_tb model/runhush.sv model/runhush_tb.sv
	@vvp -n build/model/runhush_tb > build/model/runhush_tb.log 2>&1; status=$$?; cat build/model/runhush_tb.log; \
	  if [ $$status -ne 0 ]; then echo "make model: the bench exited with status $$status" >&2; exit 1; fi; \
	  if grep -q '^FAIL' build/model/runhush_tb.log; then echo "make model: a check failed" >&2; exit 1; fi; \
	  grep -Eq '^checks: [1-9][0-9]* passed, 0 failed$$' build/model/runhush_tb.log || \
	    { echo "make model: build/model/runhush_tb.log has no final count with every check passed" >&2; exit 1; }

model-records:
	python3 -m runhush.records --run $(MODEL_RUN)

COMPARISON_RUN := build/records/model_comparison

model-comparison: merged
	@mkdir -p build/records
	signoff sim bench/records.toml model_long model_code0 model_code31 --corner tt --out $(COMPARISON_RUN) -j 3 \
	  > $(COMPARISON_RUN).log 2>&1; status=$$?; tail -n 4 $(COMPARISON_RUN).log; [ $$status -eq 0 ]
	python3 -m runhush.records --comparison $(COMPARISON_RUN)

SIGNOFF_RUN ?= build/signoff

datasheet:
	python3 -m runhush.datasheet --run $(SIGNOFF_RUN)

clean:
	rm -rf build
