RTL = rtl/lna_cal.sv rtl/lna_cal_cosim.sv
COSIM_LIB = build/lna_cal_cosim.so
CONFIG = signoff/almada_lna.toml
CORNER ?= tt

.PHONY: all cosim typ cal tools-test test clean

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v and writes
# ".so" when there is none, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module lna_cal_cosim $(addprefix ../../,$(RTL)) < /dev/null
	mv build/cosim/.so $@

# whole circuit at 27 C and 1.8 V
typ: $(COSIM_LIB)
	signoff sim $(CONFIG) rf --corner tt
	signoff sim $(CONFIG) startup --corner tt --samples 0

# code sequence, final code and settled gain at one corner
cal: $(COSIM_LIB)
	signoff sim $(CONFIG) startup --corner $(CORNER) --samples 0

tools-test: $(COSIM_LIB)
	python3 -m pytest -q tests

test: tools-test build/layout/lna_core.gds
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# the drawn core: layout, its checks and extraction, and the rf bench on the extraction
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS = build/layout/lna_core.gds

.PHONY: layout layout-plot

$(CORE_GDS): layout/lna_core.py
	$(PYTHON) layout/lna_core.py

layout: $(CORE_GDS) $(COSIM_LIB)
	signoff run signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/wiring.py
	signoff sim $(CONFIG) rf --corner tt

# the picture in doc/, redrawn by hand after a layout change
layout-plot: $(CORE_GDS)
	$(PYTHON) layout/plot_core.py
