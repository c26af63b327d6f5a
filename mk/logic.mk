IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: logic rtl

logic: build/logic/mica_seq_tb.vvp
	$(VVP) -n $<

build/logic/mica_seq_tb.vvp: rtl/mica_seq.sv tb/mica_seq_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s mica_seq_tb $^

rtl: build/rtl/mica_seq.vvp

build/rtl/mica_seq.vvp: rtl/mica_seq.sv rtl/mica_seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s mica_seq_cosim $^
