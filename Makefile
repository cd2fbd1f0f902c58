RTL = rtl/lna_cal.sv rtl/lna_cal_cosim.sv
COSIM_LIB = build/lna_cal_cosim.so
CONFIG = signoff/almada_lna.toml
RC_CONFIG = signoff/almada_lna_rc.toml
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS = build/layout/lna_core.gds
CORNERS = tt ss_hot ss_hot_rlow ff_cold ss_cold
BENCHES = startup rf uncal iip3 comp package warmed cooled
CORNER ?= tt
comma := ,
space := $(empty) $(empty)

# simulations at once in every target, which CI raises to the machine's core count
JOBS ?= 4

# The model bench runs two ngspice runs at once in each of its runs, so it is given half the jobs.
MODEL_JOBS = $(shell echo $$(( ($(JOBS) + 1) / 2 )))

# The two configurations of make test share the cores, five eighths to the extraction with wiring
# resistance, because with a full share each the model bench on that extraction ran past its time-out.
RC_JOBS = $(shell echo $$(( ($(JOBS) * 5 + 7) / 8 )))
CAP_JOBS = $(shell echo $$(( $(JOBS) > $(RC_JOBS) ? $(JOBS) - $(RC_JOBS) : 1 )))

.PHONY: all cosim typ cal corners crossings logic model datasheet tools-test test clean check-kit check-corner

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v and writes
# ".so" when there is none, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module lna_cal_cosim $(addprefix ../../,$(RTL)) < /dev/null
	mv build/cosim/.so $@

# checked before anything runs, because signoff empties a run folder before it refuses a corner
check-kit:
	@if [ -z "$$PDK_ROOT" ]; then \
	  echo "PDK_ROOT is not set. Set it to the folder that holds sky130A, for example: export PDK_ROOT=/opt/pdk"; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/sky130A" ]; then \
	  echo "PDK_ROOT is $$PDK_ROOT, which holds no sky130A. Set PDK_ROOT to the folder that holds the sky130A kit."; exit 1; fi

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) \
	  echo "CORNER=$(CORNER) is not a corner of $(CONFIG). Set CORNER to one of: $(CORNERS)"; exit 1;; esac

# whole circuit at 27 C and 1.8 V
typ: check-kit $(COSIM_LIB) $(CORE_GDS)
	signoff sim $(RC_CONFIG) rf --corner tt -j $(JOBS)
	signoff sim $(CONFIG) startup --corner tt --samples 0 -j $(JOBS)

# code sequence, final code and settled gain at one corner
cal: check-kit check-corner $(COSIM_LIB) $(CORE_GDS)
	signoff sim $(CONFIG) startup --corner $(CORNER) --samples 0 -j $(JOBS)

# every bench at every corner with the mismatch seeds, then one table by corner
corners: check-kit $(COSIM_LIB) $(CORE_GDS)
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/corners
	python3 tools/corner_table.py build/corners/spec/values.csv --run "make corners, signoff sim of $(BENCHES)"

# lna_cal around the real-number model in Verilator, and its reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner tt -j $(JOBS)

# the real-number model, linted and compiled, then its bench at one corner
model: check-kit check-corner $(COSIM_LIB) $(CORE_GDS)
	verilator --lint-only model/lna_model.sv rtl/lna_cal.sv --top-module lna_model
	mkdir -p build/model
	iverilog -g2012 -o build/model/lna_model.vvp model/lna_model.sv rtl/lna_cal.sv
	signoff sim $(CONFIG) model --corner $(CORNER) -j $(MODEL_JOBS)

# the datasheet's runs with the hand prediction of doc/hand.py, its pictures in doc/ and its figures of merit
datasheet: check-kit $(COSIM_LIB) $(CORE_GDS)
	signoff sim benches/datasheet.toml frequency iip3 --corner tt -j $(JOBS) --out build/datasheet
	signoff sim benches/datasheet.toml hand --corner tt --schematic -j $(JOBS) --out build/datasheet_hand
	signoff sim benches/datasheet.toml model --corner $(subst $(space),$(comma),$(CORNERS)) -j $(MODEL_JOBS) --out build/datasheet_model
	python3 doc/figures.py build/datasheet/spec build/datasheet_model/spec

tools-test: $(COSIM_LIB)
	python3 -m pytest -q tests

# The two configurations run side by side, each into its own log, which is printed after both end.
test: check-kit tools-test $(CORE_GDS)
	signoff run signoff/lna_core.toml -j $(JOBS)
	mkdir -p build
	signoff run $(CONFIG) -j $(CAP_JOBS) > build/almada_lna.log 2>&1 & capacitance=$$!; \
	signoff run $(RC_CONFIG) -j $(RC_JOBS) > build/almada_lna_rc.log 2>&1; resistance=$$?; \
	wait $$capacitance; capacitance=$$?; \
	echo "nominal figures on the capacitance-only extraction (first) and with wiring resistance (second)"; \
	python3 tools/extraction_difference.py build/signoff/almada_lna/spec/values.csv \
	  build/signoff/almada_lna_rc/spec/values.csv --rows gain,s11,nf,function || exit 1; \
	echo "held code and calibrated gain of each seed at ss_hot_rlow against typical, capacitance-only extraction"; \
	python3 tools/seed_table.py build/signoff/almada_lna/spec/values.csv --corner ss_hot_rlow \
	  --code code_rlow --gain gain_cal_rlow --typical gain_cal_typ || exit 1; \
	cat build/almada_lna.log build/almada_lna_rc.log; \
	[ $$capacitance -eq 0 ] && [ $$resistance -eq 0 ]

clean:
	rm -rf build

# once-only runs at the crossings outside the locked corners, recorded in doc/crossings.rst
crossings: check-kit $(COSIM_LIB) $(CORE_GDS)
	signoff sim benches/crossings.toml rf comp startup package --corner ff_hot_low,ff_rlow,sf,fs,ss_cold_rlow --samples 0 -j $(JOBS) --out build/crossings
	signoff sim benches/crossings.toml powerdown --corner ff_hot -j $(JOBS) --out build/pd

# the drawn core: layout, its checks and extraction, and the rf bench on the extraction

.PHONY: layout layout-plot

$(CORE_GDS): layout/lna_core.py spice/lna_core.spice spice/lna_gain.spice spice/lna_fb.spice spice/lna_buf.spice
	$(PYTHON) layout/lna_core.py

# The drawing is made again here so that its current-density table is printed every time.
layout: check-kit $(COSIM_LIB)
	$(PYTHON) layout/lna_core.py
	signoff run signoff/lna_core.toml -j $(JOBS)
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/wiring.py
	signoff sim $(RC_CONFIG) rf --corner tt --samples 0 -j $(JOBS)

# the picture in doc/, redrawn by hand after a layout change
layout-plot: $(CORE_GDS)
	$(PYTHON) layout/plot_core.py

# lna_cal through the kit's stock OpenROAD flow, timed at slow and fast (doc/flow.rst)
.PHONY: flow

flow: check-kit
	signoff sim $(CONFIG) flow --corner tt -j $(JOBS)
