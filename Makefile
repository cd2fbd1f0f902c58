RTL = rtl/lna_cal.sv rtl/lna_cal_cosim.sv
COSIM_LIB = build/lna_cal_cosim.so

.PHONY: cosim clean

cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v and writes
# ".so" when there is none, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module lna_cal_cosim $(addprefix ../../,$(RTL)) < /dev/null
	mv build/cosim/.so $@

clean:
	rm -rf build
