# Mesta build and sign-off
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LAYOUT_CELLS := diffpair_cc_a diffpair_cc_b diffpair_cc_c mirror_ratio_a mirror_ratio_b mirror_ratio_c \
	guard_ring_a guard_ring_b guard_ring_c via_strap_a via_strap_b via_strap_c gm_cell

.PHONY: all install layouts netlists signoff test gmid sizes check-sizes loop-docs pending clean

all: signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

layouts:
	$(PYTHON) -m mesta.layout.build $(LAYOUT_CELLS)

netlists:
	$(PYTHON) -m mesta.netlist.primitives --all
	$(PYTHON) -m mesta.schematic netlist gm_cell

signoff: install layouts netlists
	signoff run signoff/bpdsm.toml

# one BLAS thread, so that the tests' numpy work stays on one core
test: install
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

gmid:
	$(PYTHON) -m mesta.gmid build

sizes:
	$(PYTHON) -m mesta.schematic sizes

check-sizes:
	$(PYTHON) -m mesta.schematic check

loop-docs:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.printed
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.paper_snr
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.snr_statistics

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
