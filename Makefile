# Mesta build and sign-off
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
INSTALLED := $(VENV)/installed

# The kit comes from the environment only.
export PDK_ROOT
export PDK := ihp-sg13g2

# The sign-off runs its bench commands with python3 from PATH, so the environment's comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LAYOUT_CELLS := diffpair_cc_a diffpair_cc_b diffpair_cc_c mirror_ratio_a mirror_ratio_b mirror_ratio_c \
	guard_ring_a guard_ring_b guard_ring_c via_strap_a via_strap_b via_strap_c \
	mim_array_cc_a mim_array_cc_b mim_array_cc_c gm_cell bias mim_int gm_q gm_feed gm_trim biquad

.PHONY: all install kit layouts netlists signoff test gmid sizes check-sizes loop-docs pending clean

all: signoff

# Install into a virtual environment once per change of requirements.txt. It sees the
# system site packages because the klayout module comes with the image.
install: $(INSTALLED)

$(INSTALLED): requirements.txt
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set, it must name the folder that holds $(PDK)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "PDK_ROOT $(PDK_ROOT) holds no $(PDK)" >&2; exit 1; }

layouts: install kit
	$(PYTHON) -m mesta.layout.build $(LAYOUT_CELLS)

netlists: install kit
	$(PYTHON) -m mesta.netlist.primitives --all
	$(PYTHON) -m mesta.schematic netlist gm_cell
	$(PYTHON) -m mesta.schematic netlist mim_int
	$(PYTHON) -m mesta.schematic netlist bias
	$(PYTHON) -m mesta.schematic netlist gm_q
	$(PYTHON) -m mesta.schematic netlist gm_feed
	$(PYTHON) -m mesta.schematic netlist gm_trim
	$(PYTHON) -m mesta.schematic netlist biquad

signoff: install kit layouts netlists
	signoff run signoff/bpdsm.toml

# one BLAS thread, so that the tests' numpy work stays on one core
test: install kit
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

gmid: install kit
	$(PYTHON) -m mesta.gmid build

sizes: install
	$(PYTHON) -m mesta.schematic sizes

check-sizes: install
	$(PYTHON) -m mesta.schematic check

loop-docs: install
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.printed
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.paper_snr
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.snr_statistics
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m mesta.loop.dither_study

pending:
	@cat signoff/pending

# spec/ holds the table and values that signoff run and signoff sim write
clean:
	rm -rf build spec
