# ermlc: 2.4 GHz complementary LC VCO on sky130A
# make sim     simulate the whole VCO at the typical corner and print its figures
# make check   the Python tests (estimators, bench posts, locus, inductor model)
# make test    check, then signoff run on every configuration, then the pending list (CI)
# make layout  draw every drawn block: build/layout/ermlc_NAME.gds from layout/NAME.tcl
# make extract extract each drawn block and merge its fingers for the benches
# make locus   the Cv-Wn design locus: sizes and doc/locus.png
# make crossed the rows at crossed corners, outside CI, into doc/crossed.md
# make model   compile the Verilog-A model (OpenVAF) into build/model
# make logic   compile and synthesise the band-selection logic (Icarus, Yosys) into build/logic
# make pre-speed the prescaler's toggle limit at ss_cold under mismatch, outside CI
# make records the model's tuning curves and spur against ripple frequency, into doc/
# make datasheet  the datasheet's generated tables and plots from the last signoff run

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim check test signoff pending locus crossed clean

# the configuration names the merged extraction and the compiled model
sim: model extract
	signoff sim signoff/ermlc.toml osc --corner tt

check:
	$(PYTHON) -m pytest -q tests

# The configurations are independent, so they run side by side; each log is printed whole
# once its run has ended, and any run that fails fails the target
signoff:
	@mkdir -p build/signoff-logs; \
	runs=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config started"; \
		signoff run $$config > build/signoff-logs/$$name.log 2>&1 & \
		runs="$$runs $$!:$$config"; \
	done; \
	status=0; \
	for run in $$runs; do \
		config=$${run#*:}; name=$$(basename $$config .toml); \
		if wait $${run%%:*}; then result=ended; else result=FAILED; status=1; fi; \
		echo "== signoff run $$config $$result"; \
		cat build/signoff-logs/$$name.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: check model extract logic signoff pending

locus:
	$(PYTHON) -m ermlc.locus --out doc/locus.png

CROSSED := ss_caplow_hot,ff_caphigh_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot

CROSSED_BENCHES := osc tune startup powerup loopgain push pn dbuf pre

crossed: model extract
	mkdir -p build
	-signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
		--samples 0 -j 8 --out build/crossed > build/crossed.log 2>&1
	$(PYTHON) sweeps/crossed_table.py build/crossed.log build/crossed/spec/table.md doc/crossed.md \
		$(CROSSED_BENCHES)

clean:
	rm -rf build

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Drawn blocks: layout/NAME.tcl writes build/layout/ermlc_NAME.gds, and signoff/NAME.toml is
# the block's own configuration, whose extraction the models configuration simulates
DRAWN := core $(patsubst layout/%.tcl,%,$(filter-out layout/core.tcl layout/paint.tcl,$(wildcard layout/*.tcl)))

# Merge units per block: the core's varactor wells on the tank merge only up to the
# schematic's six-finger unit (ermlc.merge)
MERGE_core := tp=6 tn=6

.PHONY: layout extract layout-png $(DRAWN:%=layout-%) $(DRAWN:%=extract-%)

layout: $(DRAWN:%=layout-%)

$(DRAWN:%=layout-%): layout-%:
	rm -f build/layout/ermlc_$*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null
	test -s build/layout/ermlc_$*.gds

# Magic writes every finger as a device; the benches simulate them merged per schematic unit
extract: $(DRAWN:%=extract-%)

$(DRAWN:%=extract-%): extract-%: layout-%
	signoff extract signoff/$*.toml ermlc_$*
	$(PYTHON) -m ermlc.merge build/extracted/ermlc_$*.spice \
		build/extracted/ermlc_$*.merged.spice $(MERGE_$*)

# doc/NAME_layout.png of each drawn block
layout-png: layout
	for name in $(DRAWN); do klayout -zz -rd cell=ermlc_$$name -rd png=doc/$${name}_layout.png \
		-r layout/png.py || exit 1; done

.PHONY: model

# Verilog-A model, compiled for ngspice's OSDI
model: build/model/ermlc_vco.osdi

build/model/ermlc_vco.osdi: model/ermlc_vco.va
	mkdir -p build/model
	openvaf $< -o $@

.PHONY: pre-speed

# The prescaler's toggle limit at ss_cold under mismatch, outside CI: divider buffer and
# prescaler from an ideal sine stepped from 2.7 to 3.6 GHz
pre-speed:
	mkdir -p build
	signoff sim sweeps/pre_speed.toml pre_speed --corner ss_cold --samples 6 -j 2 \
		--out build/pre_speed > build/pre_speed.log 2>&1; \
		status=$$?; cat build/pre_speed.log; exit $$status

.PHONY: records

# Model records too long for CI: tuning curves of every code and the spur against ripple
# frequency at the four corners, into doc/ (tables and plots, committed)
records: model extract
	mkdir -p build
	-signoff sim signoff/ermlc.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 \
		--out build/records > build/records.log 2>&1
	$(PYTHON) sweeps/model_records.py build/records/spec/model doc

.PHONY: datasheet

# Rewrites doc/datasheet.md's generated blocks, so it stays out of make test
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/ermlc/spec/values.csv
	$(PYTHON) doc/plots.py build/signoff/ermlc/spec

.PHONY: logic

# Band-selection logic: compiled for Icarus and synthesised by Yosys, so a source that either
# tool refuses stops the run before the benches
logic:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/ermlc_afc.vvp rtl/ermlc_afc.sv
	yosys -q -l build/logic/synth.log -p "read_slang rtl/ermlc_afc.sv; synth -top ermlc_afc; check -assert; stat"
