# anknotchpulse build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := anp_inbuf anp_delay anp_shaper anp_ota anp_vco anp_mixer anp_trimdac \
         anp_sampler anp_strongarm anp_holdbias anp_bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CAL_SO := build/cosim/anp_cal.so

TX_RUN := build/signoff/anknotchpulse.sim.tx/spec/tx/tt

.PHONY: all setup netlists cosim tx review mismatch-sweep test test-logic test-post clean

# Install the Python packages the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

all: netlists cosim

# Netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Build the SAR logic for d_cosim
cosim: $(CAL_SO)

$(CAL_SO): rtl/anp_cal.sv rtl/anp_cal_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module anp_cal_cosim \
	  $(abspath rtl/anp_cal_cosim.sv) $(abspath rtl/anp_cal.sv) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv build/cosim/.so $@

# Run the whole transmitter at typical and plot its burst
tx: setup all
	signoff sim signoff/anknotchpulse.toml tx --corner tt --samples 0
	$(PYTHON) benches/post/tx_post.py --wave $(TX_RUN)/tx_wave.txt --vdd 1.2 --plot build/tx_burst.png

# Run the design review runs at typical
review: setup all
	signoff sim signoff/anknotchpulse.toml review --corner tt

# Calibrate and sweep every trim code in each of the 10 mismatch samples at typical, outside CI
# Each sample is one run of about 21 CPU-minutes on a 2.0 GHz host, three at a time.
SWEEP_RUN := build/mismatch_sweep
mismatch-sweep: setup all
	signoff sim benches/mismatch_sweep.toml mismatch_sweep --corner tt --samples 10 -j 3 --out $(SWEEP_RUN)
	$(PYTHON) benches/post/sweep_table.py $(SWEEP_RUN)/spec/mismatch_sweep > $(SWEEP_RUN)/table.md
	cat $(SWEEP_RUN)/table.md

test: setup all test-logic test-post

test-logic:
	bash tests/run_logic.sh

test-post:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
