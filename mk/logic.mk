BUILD ?= build
PYTHON ?= python3
IVERILOG ?= iverilog

DECODER_RTL := rtl/octant_decoder.sv
FUNCTION_COSIM_RTL := rtl/octant_function_cosim.sv

# DECODER COSIMULATION
$(BUILD)/pa_function_codes.svh: benches/pa_function.codes tools/make_cosim.py
	$(PYTHON) tools/make_cosim.py header $< $@

$(BUILD)/octant_function_cosim.vvp: $(FUNCTION_COSIM_RTL) $(DECODER_RTL) $(BUILD)/pa_function_codes.svh
	$(IVERILOG) -g2012 -I $(BUILD) -s octant_function_cosim_ivlng -o $@ $(FUNCTION_COSIM_RTL) $(DECODER_RTL)

# The include names the compiled wrapper under $$ROOT, which signoff sets to the project root.
$(BUILD)/decoder_cosim.inc: $(BUILD)/octant_function_cosim.vvp tools/make_cosim.py
	$(PYTHON) tools/make_cosim.py include $@ --vvp $<
