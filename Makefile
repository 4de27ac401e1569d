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

.PHONY: all deps demo plots test sar-test sar-figures sar-flow sar-flow-figures clean-rtl layout layout-png \
	mismatch crossings doubled-reset model-codes model-drift model-yield

all: build/rtl/sar_cosim.vvp build/sar/sar_cells.spice

PYTHON = python3
PYTHON_EXE ?= python3
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CAL_RUN = build/signoff/gertune.sim.cal/spec/cal/typical

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# calibration and filter response at the typical corner
demo: deps all | build/demo
	signoff sim signoff/gertune.toml cal --corner typical --samples 0
	$(PYTHON) -m gertune.plot pair $(CAL_RUN)/fc_trim_khz.txt $(CAL_RUN)/fc_untrimmed_khz.txt \
		--title "typical corner, schematic, code found by the SAR" --output build/demo/fc_typical.png

# datasheet curves from a whole signoff run and the model's records
RUNS = build/signoff/gertune/spec

plots:
	$(PYTHON) -m gertune.plot corners $(RUNS) --output doc/plots/response.png \
		--title "response after trim, typical, slow and fast, extracted integrator"
	$(PYTHON) -m gertune.plot thd $(RUNS)/thd/slow/thd.txt --output doc/plots/thd_spectrum.png \
		--title "output spectrum, 400 mVpp at 10 kHz, slow, 3.0 V, 0 C, extracted integrator"
	$(PYTHON) -m gertune.plot noise $(RUNS)/noise/slow_temp_70/noise.txt --output doc/plots/noise_density.png \
		--title "input-referred noise, slow, 3.0 V, 70 C, extracted integrator"
	$(PYTHON) -m gertune.plot corners $(RUNS) --ecg --output doc/plots/response_ecg.png \
		--title "ECG range, response after trim, typical, slow and fast, extracted integrator"
	$(PYTHON) -m gertune.plot thd $(RUNS)/thd/slow_ecg_1/thd.txt --f0 1e3 --start 2e-3 \
		--output doc/plots/thd_spectrum_ecg.png \
		--title "ECG range, output spectrum, 400 mVpp at 1 kHz, slow, 3.0 V, 0 C"
	$(PYTHON) -m gertune.plot noise $(RUNS)/noise/slow_ecg_1_temp_70/noise.txt --f2 10e3 \
		--output doc/plots/noise_density_ecg.png \
		--title "ECG range, input-referred noise, slow, 3.0 V, 70 C, extracted integrator"
	$(PYTHON) -m gertune.plot codes doc/records/model_codes.csv --output doc/plots/fc_code.png \
		--title "fc against code, typical, model and transistors"
	$(PYTHON) -m gertune.plot drift doc/records/model_drift.csv --output doc/plots/drift.png \
		--title "fc after a trim at 27 C over temperature, typical, 3.3 V"
	$(PYTHON) -m gertune.plot yield doc/records/model_yield.csv --output doc/plots/yield.png \
		--title "fc after trim in 200 mismatch samples of the model, typical"

test: deps
	$(PYTHON) -m pytest -q tests

build/demo:
	mkdir -p $@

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

# the same bench for sign-off, which judges the printed failure count itself
sar-figures: build/rtl/sar_tb.vvp
	@$(VVP) $< | grep -E "^failures = [0-9]+$$"

clean-rtl:
	rm -rf build/rtl

# the stock OpenROAD flow, up to the finished layout; its own make misses a
# changed configuration, so every run starts from an empty folder
FLOW_RESULTS = build/flow/results/ihp-sg13g2/sar_cal/base
FLOW_INPUTS = rtl/sar_cal.sv flow/run.sh flow/config.mk flow/sar_cal.sdc flow/make_tracks.tcl flow/fastroute.tcl

sar-flow:
	rm -rf build/flow
	mkdir -p build/flow
	sh flow/run.sh build/flow > build/flow/flow.log 2>&1 || { tail -n 30 build/flow/flow.log; exit 1; }
	$(PYTHON) -m gertune.flow_report build/flow

# the flow again in the bench's own folder, for sign-off
sar-flow-figures:
	@test -n "$(SIGNOFF_DIR)" || { echo "SIGNOFF_DIR is not set" >&2; exit 1; }
	@sh flow/run.sh $(SIGNOFF_DIR)/flow > $(SIGNOFF_DIR)/flow.log 2>&1 \
		|| { tail -n 30 $(SIGNOFF_DIR)/flow.log >&2; exit 1; }
	@$(PYTHON) -m gertune.flow_report $(SIGNOFF_DIR)/flow

# The supply bench takes the SAR from the final netlist and its extracted
# wire capacitance, because the clock tree and the buffers that leak in
# power-down are added after synthesis and their wires are known only once
# routed. The build therefore runs the whole flow, about a minute on one core.
$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	$(MAKE) sar-flow

build/sar/sar_cells.spice: $(FLOW_RESULTS)/6_final.v flow/sar_spice.py
	$(PYTHON) flow/sar_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

# the integrator drawn from the kit's generators; magic reads stdin after a
# failing script, so it is given none and the GDS is checked instead
layout:
	mkdir -p build/layout
	rm -f build/layout/integrator.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/integrator.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/mark_resistors.py build/layout/integrator.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_integrator.py build/layout/integrator.gds doc/integrator_layout.png

# breakdown of the trimmed fc's spread into block terms, outside CI; the code
# that the cal bench finds at typical sets the SAR's step there
TYPICAL_CODE = 12

mismatch: all layout
	$(PYTHON) runs/mismatch/breakdown.py --samples 20 --code $(TYPICAL_CODE)

# runs outside CI, recorded in the note Crossings of the corners
crossings: all layout
	$(PYTHON) runs/crossings.py

doubled-reset: all layout
	sh runs/doubled_reset.sh

# the model's records outside CI, written to doc/records and build/records;
# RANGE=ecg records the ECG range
RANGE = 100k

model-codes: all layout
	PYTHONPATH=. $(PYTHON) runs/model/records.py codes --range $(RANGE)

model-drift: all layout
	PYTHONPATH=. $(PYTHON) runs/model/records.py drift --range $(RANGE)

model-yield: all layout
	PYTHONPATH=. $(PYTHON) runs/model/records.py yield --range $(RANGE)
