PYTHON ?= python3
VENV := build/venv
PDK_ROOT ?= /opt/pdk
# the kit's PCell library writes its preprocessed modules under TMPDIR with fixed names,
# so each tree keeps its own, or the fault copies' parallel builds overwrite each other's
KLAYOUT := mkdir -p build/tmp && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp klayout -zz -r
DRAWN := bazra_cbcore bazra_bias bazra_drv
BENCHES := sp_hi sp_lo spread tran_hi overdrive match loop powerup supply cmkick balun hog

.PHONY: all venv model sweep vswr burst ps_hog touchstone test pytest signoff tt review crossings layout extract lef plot datasheet clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the behavioural model, compiled from source
model: build/model/bazra_pa.osdi

build/model/bazra_pa.osdi: model/bazra_pa.va
	mkdir -p build/model
	openvaf $< -o $@

pytest: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, whole, side by side; each run's verdict is the last
# line of its log, and any run that fails fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the power stage's configuration runs once the others are done: all five side by side
# took 184.6 cpu-minutes in the clean-clone run of commit 0353f1a, where four took 131.0
# (commit 363bcec) and the stage's alone 34.2
LATE_CONFIGS := signoff/ps.toml
EARLY_CONFIGS := $(filter-out $(LATE_CONFIGS),$(CONFIGS))

signoff: venv model extract lef
	mkdir -p build/logs
	status=0; \
	for group in "$(EARLY_CONFIGS)" "$(LATE_CONFIGS)"; do \
	    for config in $$group; do \
	        (signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
	         echo $$? > build/logs/$$(basename $$config .toml).status) & \
	    done; wait; \
	done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

layout:
	for cell in $(DRAWN); do $(KLAYOUT) layout/$$cell.py || exit 1; done

# the sign-off simulates Magic's netlists of the drawn blocks with every MOS's fingers in one
# instance; run this after every change to a layout
extract: layout
	for cell in $(DRAWN); do \
	    signoff extract signoff/$${cell#bazra_}.toml $$cell && \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice \
	    || exit 1; \
	done

# doc/*_layout.png are committed with their generator
plot: layout
	for cell in $(DRAWN); do $(KLAYOUT) layout/plot_layout.py -rd cell=$$cell || exit 1; done

# a lef abstract of each drawn block, which signoff checks against its gds
lef: layout
	for cell in $(DRAWN); do $(KLAYOUT) layout/write_lef.py -rd cell=$$cell || exit 1; done

# every bench at the typical corner, nominal devices
tt: venv extract
	for bench in $(BENCHES); do signoff sim signoff/bazra.toml $$bench --corner tt --samples 0 || exit 1; done

# design-review runs, recorded in doc/design_review.rst
review: venv extract
	signoff sim review/review.toml decoupling --corner ff_cold --samples 0
	signoff sim review/review.toml base_return --corner ff_cold --samples 0

# crossings of process, temperature and supply outside the sign-off corners, recorded in
# doc/design_notes.rst
CROSSINGS := ff_hot_1v8,ss_cold_2v2,rcwcs_ff_cold,rcwcs_ff_hot,rcbcs_ss_cold,rcbcs_ss_hot
CROSSING_BENCHES := balun supply loop sp_hi sp_lo tran_hi

crossings: venv extract
	signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/crossings

# the fitted model from -30 to +8 dbm at every corner beside its transistor points; a
# corner that fails is written into build/sweep/record.txt and fails the target
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold
comma := ,
empty :=
space := $(empty) $(empty)

sweep: venv model extract
	status=0; \
	signoff sim signoff/bazra.toml model --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --samples 0 -j 2 --out build/sweep || status=1; \
	$(VENV)/bin/python -m bazra_meas sweep build/sweep/spec/model \
	    $(foreach corner,$(SWEEP_CORNERS),--corner $(corner)) --out build/sweep || status=1; \
	exit $$status

# the load-mismatch bench into 2:1 at twelve phases, at ff_cold and at ff_cold moved to
# 125 c, three runs at a time; a run that fails is written into build/vswr/record.txt and
# fails the target. signoff empties build/vswr first, so its output is kept beside it
VSWR_PHASES := 0 30 60 90 120 150 180 210 240 270 300 330
VSWR_TEMPS := -40 125

vswr: venv extract
	status=0; \
	signoff sim signoff/bazra.toml vswr --corner ff_cold --samples 0 -j 3 --out build/vswr \
	    --at phase=$(subst $(space),$(comma),$(VSWR_PHASES)) --at temp=$(subst $(space),$(comma),$(VSWR_TEMPS)) \
	    --at vdd=2.2 > build/vswr.log 2>&1 || status=1; \
	mkdir -p build/vswr; mv build/vswr.log build/vswr/sim.log; \
	$(VENV)/bin/python -m bazra_meas vswr build/vswr/sim.log --corner ff_cold --vdd 2.2 \
	    $(foreach temp,$(VSWR_TEMPS),--temp $(temp)) $(foreach phase,$(VSWR_PHASES),--phase $(phase)) \
	    --out build/vswr || status=1; \
	exit $$status

# two 60 ns bursts of -2 dbm 30 ns apart beside one unbroken 150 ns tone, at ff_cold moved
# to 125 c and 2.2 v, judged against the last 10 ns of the unbroken tone. A run that fails
# is written into build/burst/record.txt and fails the target, and a missed burst does not
BURST_WINDOWS := --span 1e-9:61e-9 --span 91e-9:151e-9 --settle 141e-9:151e-9 --after 20e-9

burst: venv extract
	status=0; \
	signoff sim review/review.toml burst --corner ff_cold --samples 0 -j 2 --out build/burst \
	    --at gap=0,30 --at temp=125 --at vdd=2.2 > build/burst.log 2>&1 || status=1; \
	mkdir -p build/burst; mv build/burst.log build/burst/sim.log; \
	$(VENV)/bin/python -m bazra_meas burst-record build/burst/sim.log --run continuous:gap=0 --run burst:gap=30 \
	    --corner ff_cold --temp 125 --vdd 2.2 $(BURST_WINDOWS) --target 0.5 --out build/burst || status=1; \
	exit $$status

# the power stage alone at +15 dbm, ff, 125 c and 2.2 v, with ten fixed-seed mismatch
# samples to the junctions' first peak. A sample that fails is written into
# build/ps_hog/record.txt and fails the target
PS_HOG_SAMPLES := 10

ps_hog: venv extract
	status=0; \
	signoff sim review/ps_review.toml ps_hog --corner ff_cold --samples $(PS_HOG_SAMPLES) -j 2 --out build/ps_hog \
	    --at temp=125 --at vdd=2.2 > build/ps_hog.log 2>&1 || status=1; \
	mkdir -p build/ps_hog; mv build/ps_hog.log build/ps_hog/sim.log; \
	$(VENV)/bin/python -m bazra_meas samples build/ps_hog/spec/ps_hog --count $(PS_HOG_SAMPLES) \
	    --figure tj_rise_max_k --figure slice_max_ratio --out build/ps_hog || status=1; \
	exit $$status

# s-parameters of the amplifier from 1 to 60 ghz, both ranges at every corner, with the
# drawn blocks extracted, for system simulation. A file that is not written goes into
# build/touchstone/record.txt and fails the target
TOUCHSTONE_CORNERS := tt ss_cold ss_hot ff_cold

touchstone: venv extract
	commit=$$(git describe --always --dirty) || exit 1; \
	status=0; \
	signoff sim signoff/bazra.toml sp_hi sp_lo --corner $(subst $(space),$(comma),$(TOUCHSTONE_CORNERS)) \
	    --samples 0 -j 2 --out build/touchstone/runs > build/touchstone.log 2>&1 || status=1; \
	mkdir -p build/touchstone/runs; mv build/touchstone.log build/touchstone/runs/sim.log; \
	$(VENV)/bin/python -m bazra_meas touchstone build/touchstone/runs/spec --range high=sp_hi --range low=sp_lo \
	    $(foreach corner,$(TOUCHSTONE_CORNERS),--corner $(corner)) --commit $$commit \
	    --config signoff/bazra.toml --out build/touchstone || status=1; \
	exit $$status

# the datasheet's plots and tables from one whole run, written into doc/; LABEL names
# that run in every title and caption, and SWEEP_LABEL names a model run kept outside RUN
RUN ?= build/signoff/bazra
SWEEP ?= $(RUN)/spec/model
LABEL ?=
SWEEP_LABEL ?=

datasheet: venv
	PYTHONPATH=. $(VENV)/bin/python doc/datasheet.py --run "$(RUN)" --sweep "$(SWEEP)" --label "$(LABEL)" \
	    $(if $(SWEEP_LABEL),--sweep-label "$(SWEEP_LABEL)")

test: pytest signoff touchstone
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
