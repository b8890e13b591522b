# waist-band UWB receiver front end

CONFIG := signoff/uwb_rx.toml
CORNER ?= tt_1p20v_27c
PYTHON ?= build/venv/bin/python
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LVS_DECK := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py

.PHONY: setup detector bench model ber test stimulus signoff crossings lna-mismatch cosim output-noise datasheet layout picture lvs clean

setup:
	bash scripts/setup.sh

# whole transistor chain at one corner
detector: benches/burst_1011.inc build/layout/lna.gds
	signoff sim $(CONFIG) detector --corner $(CORNER)

# one bench at one corner: make bench BENCH=lna_rf CORNER=ss_1p08v_70c
bench: build/layout/lna.gds
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# real-number model fitted and held to the chain at one corner: make model CORNER=ss_1p08v_70c
model: build/layout/lna.gds
	signoff sim $(CONFIG) model --corner $(CORNER)

# bit-error sweeps of the model at typical and at the least step's corner, outside CI
BER_CORNERS ?= tt_1p20v_27c ss_1p08v_70c_rlow
ber: build/layout/lna.gds
	$(PYTHON) scripts/model_ber.py --config $(CONFIG) --corners $(BER_CORNERS) --output doc/ber.rst --plot doc/ber.png

test:
	$(PYTHON) -m pytest -q tests

# regenerate the committed stimuli
stimulus:
	python3 scripts/monocycle.py --bits 1011 --output benches/burst_1011.inc
	python3 scripts/monocycle.py --bits 0001 --output benches/pulse_400n.inc

# The run folder is stamped with its commit for the datasheet.
signoff: build/layout/lna.gds
	$(PYTHON) scripts/datasheet.py record --out build/signoff/uwb_rx -- signoff run $(CONFIG)

# every bench once at each crossing of the ranges, outside CI
crossings: build/layout/lna.gds
	python3 scripts/crossings.py --config benches/crossings.toml --output doc/crossings.rst

# LNA operating point over 30 mismatch samples at both cold corners, outside CI
lna-mismatch: build/layout/lna.gds
	python3 scripts/lna_mismatch.py --config benches/lna_mismatch.toml --output doc/lna_mismatch.rst

# output noise of the chain ranked by device at one corner, outside CI: make output-noise CORNER=tt_1p20v_27c
output-noise: build/layout/lna.gds
	signoff sim benches/output_noise.toml output_noise --corner $(CORNER)

# calibration search on transistors with the logic co-simulated, outside CI
cosim: build/layout/lna.gds
	python3 scripts/calibration_cosim.py --config benches/calibration_cosim.toml --output doc/calibration.rst

# datasheet curves at typical and the worst corner, then its plots and table, outside CI
# DATASHEET_RUNS names stamped run folders, by default the whole run of make signoff.
# Where two folders hold the same bench and corner, the first one named is used.
DATASHEET_RUNS ?= build/signoff/uwb_rx
DATASHEET_PLOTS ?= build/datasheet/plots
MISMATCH_CORNERS ?= tt_1p20v_27c,ss_1p08v_70c,ss_1p08v_70c_rlow,ss_1p08v_0c,ff_1p32v_0c
datasheet: build/layout/lna.gds
	$(PYTHON) scripts/datasheet.py record --out $(DATASHEET_PLOTS) -- signoff sim -j 2 benches/plots/datasheet.toml \
		rf_sweep step_power --corner tt_1p20v_27c,ss_1p08v_70c_rlow --out $(DATASHEET_PLOTS)
	$(PYTHON) scripts/datasheet.py build $(addprefix --run ,$(DATASHEET_RUNS) $(DATASHEET_PLOTS)) \
		--mismatch-corners $(MISMATCH_CORNERS)

# draw the LNA
DRAW := KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/lna.py
layout:
	$(DRAW)

build/layout/lna.gds: layout/lna.py
	$(DRAW)

# redraw the committed picture of the LNA layout
picture: build/layout/lna.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# check the drawn LNA with the kit's KLayout LVS deck
# The deck exits 0 when the netlists differ, so its log is read for the verdict.
lvs: build/layout/lna.gds
	@rm -rf build/lvs && mkdir -p build/lvs
	$(PYTHON) layout/lvs_netlist.py cells/lna.spice build/lvs/lna.cdl
	$(PYTHON) $(LVS_DECK) --layout=build/layout/lna.gds --netlist=build/lvs/lna.cdl --topcell=lna \
		--run_dir=build/lvs > build/lvs/run.log 2>&1 || { tail -n 20 build/lvs/run.log >&2; exit 1; }
	@grep -q "Comparison mode: PASS (netlists match)" build/lvs/run.log || \
		{ tail -n 20 build/lvs/run.log >&2; echo "lvs: the kit's deck found no match" >&2; exit 1; }
	@echo "lvs: the kit's deck matches build/layout/lna.gds to cells/lna.spice"

clean:
	rm -rf build
