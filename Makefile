# rockbed: the flow's steps, each rerunnable alone
PYTHON ?= python3
BUILD := build
SIZING := $(BUILD)/preamp/sizing.json
PREDICTED := $(BUILD)/preamp/predicted.json
SIMULATED := $(BUILD)/preamp/simulated.txt
OPENLOOP := $(BUILD)/preamp/openloop.txt
LAYOUT := $(BUILD)/preamp/layout.json
GDS := $(BUILD)/gds
TABLES := $(BUILD)/tables

.PHONY: all spec tables case-table bench-tables size netlists cells check-lengths layout check-layout \
	report check-prediction signoff signoff-preamp signoff-por pytest test study study-wells study-ac-coupling \
	crossings mc clean

all: spec tables size netlists check-lengths layout check-layout report check-prediction

spec:
	$(PYTHON) -m rockbed spec specs/preamp.yaml specs/por.yaml

tables: $(TABLES)/.built

# rebuilt when the generator, the kit facts or the lock's corners change
$(TABLES)/.built: rockbed/tables.py rockbed/devices.py templates/device_tables.sp.j2 signoff/preamp.limits.toml
	$(PYTHON) -m rockbed tables --out $(TABLES)
	touch $@

# the small table that the unit tests read, committed
case-table:
	$(PYTHON) -m rockbed tables --grid small --out tests/cases/tables

# a benchmark, not a test: build time and accuracy against ngspice and the square law
bench-tables:
	$(PYTHON) -m rockbed.bench_tables

# The sizing is kept while its inputs are unchanged: the code it imports, the templates,
# the specifications, the tables and the tools. A fault build that patches none of them
# reuses it. make tables must come first on a fresh tree.
SIZE_KEY := $(BUILD)/preamp/size.key
SIZE_INPUTS := $(sort $(wildcard rockbed/sizing/*.py)) rockbed/devices.py rockbed/tables.py rockbed/spec.py \
	rockbed/netlist.py rockbed/layout/plan.py rockbed/layout/tech.py $(sort $(wildcard templates/*.j2)) specs/preamp.yaml \
	signoff/preamp.limits.toml doc/well_diodes.json

size:
	@test -f $(TABLES)/.built || { echo "size: no tables in $(TABLES); run make tables first"; exit 1; }
	@key=$$( { cat $(SIZE_INPUTS) $(sort $(wildcard $(TABLES)/*.npz)); ngspice --version; echo "$$PDK_ROOT"; } \
		| sha256sum | cut -c1-16 ); \
	if [ -f $(SIZING) ] && [ -f $(PREDICTED) ] && [ "$$(cat $(SIZE_KEY) 2>/dev/null)" = "$$key" ]; then \
		echo "size: inputs unchanged (key $$key), $(SIZING) kept"; \
	else \
		rm -f $(SIZE_KEY) && $(PYTHON) -m rockbed.sizing.preamp $(SIZING) --predicted $(PREDICTED) \
			&& echo "$$key" > $(SIZE_KEY); \
	fi

netlists: size
	$(PYTHON) -m rockbed.netlist $(SIZING) $(BUILD)/cells

# copy the rebuilt netlists and benches over the committed ones after a deliberate change
cells: netlists
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/benches/preamp/*.sp benches/preamp/

# the open-loop, supply-rejection, common-mode, operating-point and ac benches at every corner,
# supply and temperature on the schematic, the power-up bench at the extremes of both on the
# extracted block, then Cpar on the extracted block and the ac bench on it at the lowest schematic
# point, then the typical run and the report
report: netlists layout
	signoff sim signoff/preamp.toml openloop --schematic --at vdd=1.08,1.2,1.32 --at temp=-20,27,85 > $(OPENLOOP)
	signoff sim signoff/preamp.toml powerup --at vdd=1.08,1.32 --at temp=-20,85 > $(BUILD)/preamp/powerup.txt
	signoff sim signoff/preamp.toml psrr cmrr op --schematic --samples 0 --at vdd=1.08,1.2,1.32 --at temp=-20,27,85 \
		> $(BUILD)/preamp/rejection.txt
	signoff sim signoff/preamp.toml ac --schematic --samples 0 --at vdd=1.08,1.2,1.32 --at temp=-20,27,85 \
		> $(BUILD)/preamp/ac.txt
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) -m rockbed.extracted cpar $(SIZING) $(BUILD)/extracted/preamp.spice $(BUILD)/cells \
		--out $(BUILD)/preamp/extracted.json
	$(PYTHON) -m rockbed.extracted lowest $(BUILD)/preamp/ac.txt > $(BUILD)/preamp/lowest.args
	signoff sim signoff/preamp.toml ac --samples 0 $$(cat $(BUILD)/preamp/lowest.args) > $(BUILD)/preamp/ac_extracted.txt
	$(PYTHON) -m rockbed.report $(SIZING) $(BUILD)/cells --simulated $(SIMULATED) --predicted $(PREDICTED) \
		--openloop $(OPENLOOP) --powerup $(BUILD)/preamp/powerup.txt --rejection $(BUILD)/preamp/rejection.txt \
		--layout $(LAYOUT) --gain $(BUILD)/preamp/ac.txt --extracted $(BUILD)/preamp/extracted.json \
		--extracted-gain $(BUILD)/preamp/ac_extracted.txt --out doc/preamp_sizing.md

# every predicted gm, current and pole, f_L and the feedback chain's R in normal operation and in
# reset within 15 % of ngspice at typical; the figures of the sized design are predicted again with
# the code as it stands, so a broken gm shows here
check-prediction:
	$(PYTHON) -m rockbed.sizing.preamp $(SIZING) --again --predicted $(PREDICTED)
	$(PYTHON) -m rockbed.report $(SIZING) $(BUILD)/cells --simulated $(SIMULATED)
	$(PYTHON) -m rockbed.checks.prediction $(PREDICTED) $(SIMULATED)

check-lengths: netlists
	$(PYTHON) -m rockbed.checks.lengths $(BUILD)/cells/*.spice

layout: size
	$(PYTHON) -m rockbed.layout $(SIZING) $(GDS) $(LAYOUT)

# the pair first, so that the guard-ring fault stops here; the chain cells' wells sit on their
# driven port, which the block connects to the nodes that the sizing's wells name. The
# reset replica's dummies sit on vref, the net of its well, so vref counts as a supply there and
# in the block; the pair and the OTA are held to vdd and vss alone. Every cell with gates, the
# inverter and the block are held to poly.7's diffusion beyond each gate.
check-layout: layout
	$(PYTHON) -m rockbed.checks.layout --pair inp,inn --wells vdd --extension $(GDS)/preamp_pair.gds
	$(PYTHON) -m rockbed.checks.layout --arrays $(GDS)/preamp_c1.gds
	$(PYTHON) -m rockbed.checks.layout --arrays $(GDS)/preamp_c2.gds
	$(PYTHON) -m rockbed.checks.layout --pair inp,inn --rows 3 --wells vdd --arrays --extension $(GDS)/preamp_ota.gds
	$(PYTHON) -m rockbed.checks.layout --pseudo driven --inputs input --extension $(GDS)/preamp_pseudo.gds
	$(PYTHON) -m rockbed.checks.layout --pseudo driven --inputs input --extension $(GDS)/preamp_pseudo_ref.gds
	$(PYTHON) -m rockbed.checks.layout --rows 3 --supplies vdd,vss,vref --pseudo vref --wells vdd --extension \
		$(GDS)/preamp_reset.gds
	$(PYTHON) -m rockbed.checks.layout --extension $(GDS)/preamp_inv.gds
	$(PYTHON) -m rockbed.checks.layout --pair inp,inn --inputs inp,inn --rows 3 --supplies vdd,vss,vref --wells vdd \
		--pseudo $$($(PYTHON) -m rockbed.layout.plan wells $(SIZING)) --arrays --extension $(GDS)/preamp.gds

signoff-preamp: netlists layout
	signoff run -v signoff/preamp.toml

signoff-por:
	signoff run -v signoff/por.toml

signoff: signoff-preamp signoff-por

pytest:
	$(PYTHON) -m pytest -q tests

# each step prints its time, so that a drift shows early in CI
TIMED = start=$$(date +%s); $(MAKE) --no-print-directory $(1) && echo "step $(1): $$(( $$(date +%s) - start )) s"

test:
	@$(call TIMED,all)
	@$(call TIMED,pytest)
	@$(call TIMED,signoff-preamp)
	@$(call TIMED,signoff-por)

# the n-well diode study and the attempts at f_L at 125 C, on the schematic; not part of CI, since
# it takes about 6 minutes on 8 cores. The sizing reads the node choice that it writes.
STUDY := $(BUILD)/study
study-wells: netlists
	$(PYTHON) -m rockbed.study.wells $(SIZING) --results $(STUDY)/wells/results.json
	$(PYTHON) -m rockbed.study.hot $(SIZING) --results $(STUDY)/hot/results.json
	$(PYTHON) -m rockbed.study.wells doc $(STUDY)/wells/results.json $(STUDY)/hot/results.json $(SIZING) \
		--out doc/well_diodes.md --choice doc/well_diodes.json --csv doc/well_diodes.csv

# study decks for the second review's cases, not part of sign-off
study:
	bash benches/study/run_review_cases.sh
	ngspice -b benches/study/pair_probe.sp | grep -E '^(w_um|gm_id|cgg_ff|pair_noise_uv) = '

# the thesis's AC-coupling table beside the weak-inversion model and ngspice; needs make tables
study-ac-coupling:
	$(PYTHON) -m rockbed.study.ac_coupling --out doc/ac_coupling.md

# the ac bench on the extracted block with the fets of each corner against low and high passives,
# run once and kept in doc/crossings.md; not part of CI
crossings: layout
	$(PYTHON) -m rockbed.study.crossings --work $(BUILD)/crossings --results $(BUILD)/crossings/results.json
	$(PYTHON) -m rockbed.study.crossings doc $(BUILD)/crossings/results.json --out doc/crossings.md

# 500 fixed-seed mismatch samples of every row with samples on the extracted block, then
# doc/preamp_mc.md and its histograms; not part of CI, since the run takes all 8 cores
MC_SAMPLES := 500
MC_JOBS := 8
mc: netlists layout
	$(PYTHON) -m rockbed.study.mc run --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(BUILD)/mc
	$(PYTHON) -m rockbed.study.mc doc --run $(BUILD)/mc --out doc/preamp_mc.md --figures doc/preamp_mc

clean:
	rm -rf $(BUILD)
