# waist-band UWB receiver front end

CONFIG := signoff/uwb_rx.toml
CORNER ?= tt_1p20v_27c
PYTHON ?= build/venv/bin/python

.PHONY: setup detector bench test stimulus signoff crossings lna-mismatch clean

setup:
	bash scripts/setup.sh

# whole transistor chain at one corner
detector: benches/burst_1011.inc
	signoff sim $(CONFIG) detector --corner $(CORNER)

# one bench at one corner: make bench BENCH=lna_rf CORNER=ss_1p08v_70c
bench:
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# regenerate the committed burst stimulus
stimulus:
	python3 scripts/monocycle.py --bits 1011 --output benches/burst_1011.inc

signoff:
	signoff run $(CONFIG)

# every bench once at each crossing of the ranges, outside CI
crossings:
	python3 scripts/crossings.py --config benches/crossings.toml --output doc/crossings.rst

# LNA operating point over 30 mismatch samples at both cold corners, outside CI
lna-mismatch:
	python3 scripts/lna_mismatch.py --config benches/lna_mismatch.toml --output doc/lna_mismatch.rst

clean:
	rm -rf build
