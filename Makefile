ifndef PDK_ROOT
$(error PDK_ROOT must name the directory that holds ihp-sg13g2)
endif

STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS = -l $(STDCELL_VERILOG)/sg13g2_stdcell.v -l $(STDCELL_VERILOG)/sg13g2_udp.v

IVERILOG = iverilog -g2012
VVP = vvp -n

# the cell library's specify blocks make iverilog print one "sorry" line per
# edge-sensitive path, so the log is kept and filtered
IVERILOG_NOISE = sorry: ifnone with an edge-sensitive path

.PHONY: all sar-test clean-rtl

all: build/rtl/sar_cosim.vvp

build/rtl:
	mkdir -p $@

build/rtl/sar_cosim.vvp: rtl/sar_cosim.sv rtl/sar_cal.sv | build/rtl
	$(IVERILOG) -s sar_cosim -o $@ $^ $(CELL_MODELS) 2> build/rtl/sar_cosim.log \
		|| { cat build/rtl/sar_cosim.log; exit 1; }
	@grep -v "$(IVERILOG_NOISE)" build/rtl/sar_cosim.log || true

build/rtl/sar_tb.vvp: rtl/sar_tb.sv rtl/sar_cal.sv | build/rtl
	$(IVERILOG) -s sar_tb -o $@ $^ $(CELL_MODELS) 2> build/rtl/sar_tb.log \
		|| { cat build/rtl/sar_tb.log; exit 1; }
	@grep -v "$(IVERILOG_NOISE)" build/rtl/sar_tb.log || true

sar-test: build/rtl/sar_tb.vvp
	$(VVP) $< | tee build/rtl/sar_tb.out
	@tail -n 1 build/rtl/sar_tb.out | grep -qx "BENCH PASS"

clean-rtl:
	rm -rf build/rtl
