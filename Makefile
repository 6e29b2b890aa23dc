# anknotchpulse build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := anp_inbuf anp_delay anp_shaper anp_ota anp_vco anp_mixer anp_trimdac \
         anp_sampler anp_strongarm anp_holdbias anp_bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CAL_SO := build/cosim/anp_cal.so

TX_RUN := build/signoff/anknotchpulse.sim.tx/spec/tx/tt
MODEL_RUN := build/sim_model_tt/spec/model/tt

LAYOUTS := build/layout/anp_mixer.gds build/layout/anp_trimdac.gds
MERGED := build/extracted_merged/anp_mixer.spice build/extracted_merged/anp_trimdac.spice

.PHONY: all setup netlists cosim layout extracted pictures tx model model-plots review crossings review-corners \
        mismatch-sweep datasheet-runs datasheet-plots \
        test test-logic test-post clean

# Install the Python packages the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout

all: netlists cosim layout extracted

# Netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Draw the mixer and the trim DAC in Magic
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/add_extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^anp_' build/layout/$*.log
	@test -f $@ || { echo "Magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

# Draw the committed pictures of the layouts
pictures: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/anp_mixer.gds doc/anp_mixer_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/anp_trimdac.gds doc/anp_trimdac_layout.png

# Extract the drawn cells with parallel fingers merged, for the transmitter's runs
extracted: $(MERGED)

build/extracted_merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract_merged.tcl layout/merged_netlist.py
	@mkdir -p build/extracted_merged/$*
	CELL=$* OUT_DIR=build/extracted_merged/$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/extract_merged.tcl < /dev/null > build/extracted_merged/$*/magic.log 2>&1 \
	  || { tail -20 build/extracted_merged/$*/magic.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py $* build/extracted_merged/$*/$*.magic.spice \
	  build/extracted_merged/$*/$*_flat.ext build/xschem/$*.spice $@

# Build the SAR logic for d_cosim
cosim: $(CAL_SO)

$(CAL_SO): rtl/anp_cal.sv rtl/anp_cal_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module anp_cal_cosim \
	  $(abspath rtl/anp_cal_cosim.sv) $(abspath rtl/anp_cal.sv) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv build/cosim/.so $@

# Run the calibration logic bench around the detector model
.PHONY: logic flow
logic:
	tclsh benches/logic_bench.tcl

# Run anp_cal through the stock OpenROAD flow and time it at slow and fast
flow:
	tclsh benches/logic_flow.tcl

# Run the whole transmitter at typical and plot its burst
tx: setup all
	signoff sim signoff/anknotchpulse.toml tx --corner tt --samples 0
	$(PYTHON) benches/post/tx_post.py --wave $(TX_RUN)/tx_wave.txt --vdd 1.2 --plot build/tx_burst.png

# Run the model bench at typical and draw its long train's PSD
model: setup all
	signoff sim signoff/anknotchpulse.toml model --corner tt --samples 0 --out build/sim_model_tt

model-plots: model
	$(PYTHON) benches/post/model_post.py train --wave $(MODEL_RUN)/model_train.txt --plot doc/model_lo_tone_tt.png

# Run the design review runs at typical
review: setup all
	signoff sim benches/review/crossings.toml review --corner tt

# Run each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow_hot fast_low ss_bcs ff_wcs
CROSSING_BENCHES := bias_start bias_loop ota_loop pulsegen startup wake tuning trimdac offset
crossings: setup all
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$corner $$bench"; done; done | xargs -P 4 -L 1 sh -c \
	  'signoff sim benches/review/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0_$$1 \
	    > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1: $$(grep -E "^(row|$$1 )" build/crossings/$$0_$$1.log | tr "\n" " ")"' \
	  | sort | tee build/crossings/summary.txt

# Run the review cases at the corners: R5 headroom on the schematic, R10 mismatch at fast
review-corners: setup all
	@mkdir -p build/review
	for corner in tt slow fast; do \
	  signoff sim benches/review/crossings.toml headroom --corner $$corner --schematic \
	    --out build/review/headroom_$$corner | tee build/review/headroom_$$corner.log; done
	signoff sim signoff/anknotchpulse.toml tx --corner fast --samples 10 --out build/review/tx_fast_mismatch \
	  | tee build/review/tx_fast_mismatch.log

# Calibrate and sweep every trim code in each of the 10 mismatch samples at typical, outside CI
# Each sample is one run of about 21 CPU-minutes on a 2.0 GHz host, three at a time.
SWEEP_RUN := build/mismatch_sweep
mismatch-sweep: setup all
	signoff sim benches/mismatch_sweep.toml mismatch_sweep --corner tt --samples 10 -j 3 --out $(SWEEP_RUN)
	$(PYTHON) benches/post/sweep_table.py $(SWEEP_RUN)/spec/mismatch_sweep > $(SWEEP_RUN)/table.md
	cat $(SWEEP_RUN)/table.md

# Run the datasheet's tuning curves at the three corners, outside CI
datasheet-runs: setup all
	for corner in tt slow fast; do \
	  signoff sim benches/datasheet/datasheet.toml tuning_curve --corner $$corner \
	    --out build/datasheet/tuning_$$corner || exit 1; done

# Draw the datasheet's curves from those runs and from a signoff run of the transmitter
SIGNOFF_RUN ?= build/signoff/anknotchpulse/spec
DATASHEET_PLOTS := $(PYTHON) benches/post/datasheet_plots.py
datasheet-plots:
	$(DATASHEET_PLOTS) tuning $(foreach c,tt slow fast,$(c)=build/datasheet/tuning_$(c)/spec/tuning_curve/$(c)/tuning_curve.txt) \
	  --out doc/tuning_curve.png
	$(DATASHEET_PLOTS) wake $(foreach c,tt slow fast,$(c)=$(SIGNOFF_RUN)/wake/$(c)/wake_wave_low.txt) --out doc/wake.png
	$(DATASHEET_PLOTS) monocycle $(SIGNOFF_RUN)/pulsegen/tt/pulsegen_wave.txt --out doc/monocycle.png
	$(DATASHEET_PLOTS) calibration tt=$(SIGNOFF_RUN)/tx/tt $(CAL_SAMPLE) --out doc/calibration.png
	$(PYTHON) benches/post/tx_post.py --wave $(SIGNOFF_RUN)/tx/tt/tx_wave.txt --vdd 1.2 --plot doc/tx_burst_tt.png

test: setup all test-logic test-post

test-logic:
	bash tests/run_logic.sh

test-post:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
