PYTHON ?= .venv/bin/python
HELDA ?= $(PYTHON) -m helda.cli
SAMPLE_LIB = build/lib/tt/helda_asap7_seq_rvt_tt.lib
LIBRARY_BUILD = build/library
LIBRARY_LIB = $(LIBRARY_BUILD)/lib/tt/helda_asap7_seq_rvt_tt.lib
# corners of make library; the others stand in signoff/pending until they are characterised
LIBRARY_CORNER ?= tt

.PHONY: venv sample samples verilog test library library-signoff library-reports bench signoff power devices

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"

sample: venv
	$(HELDA) characterise config/ci_sample.toml

$(SAMPLE_LIB):
	$(MAKE) sample

samples: $(SAMPLE_LIB)
	mkdir -p samples reports
	cp $(SAMPLE_LIB) samples/
	cp build/reports/budget_tt.md reports/budget.md
	echo >> reports/budget.md
	if [ -f reports/bench.md ]; then cat reports/bench.md >> reports/budget.md; \
	else printf '## Bench\n\nNo bench has been recorded in reports/bench.md.\n' >> reports/budget.md; fi
	echo >> reports/budget.md
	if [ -f reports/ci_two_cores.md ]; then cat reports/ci_two_cores.md >> reports/budget.md; \
	else printf '## CI on two cores\n\n`helda ci-budget` has not read a two-core CI log yet.\n' >> reports/budget.md; fi

verilog: $(SAMPLE_LIB)
	$(HELDA) verilog $(SAMPLE_LIB)

signoff: $(SAMPLE_LIB)
	signoff run signoff/helda_ci.toml

test: venv $(SAMPLE_LIB)
	$(PYTHON) -m pytest -q -p no:cacheprovider --durations=10 tests

library: venv
	$(HELDA) characterise config/asap7_seq_r.toml --build $(LIBRARY_BUILD) --corner $(LIBRARY_CORNER)

library-signoff: $(LIBRARY_LIB)
	signoff run signoff/helda_library.toml
	$(HELDA) library-report

# the library holds every built cell, so its reports cover the CI sample's cells too
library-reports: $(LIBRARY_LIB)
	mkdir -p samples/library reports
	cp $(LIBRARY_LIB) samples/library/
	cp $(LIBRARY_BUILD)/reports/accuracy_tt.md reports/accuracy.md
	$(HELDA) paths $(LIBRARY_LIB) --build $(LIBRARY_BUILD)
	cp $(LIBRARY_BUILD)/reports/paths.md reports/paths.md
	$(HELDA) compare config/asap7_seq_r.toml --build $(LIBRARY_BUILD)
	$(HELDA) compare solver DFFHQNx1 DHLx1 DLLx1 ICGx1 SDFHx1 --config config/asap7_seq_r.toml --build $(LIBRARY_BUILD)
	$(HELDA) verilog samples/library/helda_asap7_seq_rvt_tt.lib --cell DLLx1_ASAP7_75t_R --cell ICGx1_ASAP7_75t_R \
		--cell SDFHx1_ASAP7_75t_R

bench: venv
	$(HELDA) bench config/ci_sample.toml
	mkdir -p reports
	cp build/bench/bench.md reports/bench.md

power: venv
	$(HELDA) power
	mkdir -p reports
	cp build/power/power.md reports/power.md
	$(PYTHON) tests/cases/power/gcd/refresh.py build/power

devices: venv
	$(HELDA) devices config/asap7_seq_r.toml
	cp build/devices/switch_resistance.json helda/solver/switch_resistance.json
