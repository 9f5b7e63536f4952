# foytherm build and test

SIGNOFF ?= signoff
CONFIG := signoff/foytherm.toml
LOGIC_SOURCES := $(wildcard rtl/*.sv)
VVP := build/logic/ft_logic_cosim.vvp
# the whole bench's wrapper around the logic for d_cosim, not synthesised
COSIM_WRAPPER := benches/ft_logic_cosim.sv

.PHONY: all logic test main signoff transfer clean blocks layout crossings recovery mismatch mismatch-loop \
  starts crossings-whole calibration-windows plots flow

all: logic

# co-simulation image of the logic for ngspice's d_cosim
logic: $(VVP)

$(VVP): $(LOGIC_SOURCES) $(COSIM_WRAPPER)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s ft_logic_cosim $(LOGIC_SOURCES) $(COSIM_WRAPPER)

# project tests (measurement scripts, logic test benches and mutants)
test: logic
	python3 -m pytest -q tests

# main job: the whole circuit at typical
# signoff sim exits non-zero while rows such as model_agreement wait for the model, so the
# printed codes decide the result. Only the 27 C run is asked for, because tt is at 27 C and the
# corner's own run would repeat it.
main: logic layout
	-$(SIGNOFF) sim $(CONFIG) whole --corner tt --at temp=27
	grep -h '^whole: code' build/signoff/foytherm.sim.whole/spec/whole/tt_temp_27*/command.log

# sign-off run, every bench at every corner
signoff: logic
	$(SIGNOFF) run $(CONFIG)

# refit the nominal transfer at typical
transfer:
	python3 scripts/fit_transfer.py

clean:
	rm -rf build

# block benches outside sign-off, one corner (CORNER=tt by default), drawn cells extracted
# The headroom check reads the copier's devices by their schematic names, so it takes the schematic.
CORNER ?= tt
BLOCK_BENCHES := comparator mirror_dc frontend_noise loop_step

blocks: logic layout
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim runs/blocks.toml $$bench --corner $(CORNER) || exit 1; done
	mkdir -p build
	sed 's/^let headroom = 0$$/let headroom = 1/' benches/copier_loop.sp > build/copier_headroom.sp
	$(SIGNOFF) sim runs/headroom.toml copier_headroom --corner $(CORNER)

# drawn cells, each script run from build/layout, where it writes its .mag files
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	for script in layout/*.tcl; do \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$$script < /dev/null) || exit 1; done

# each block's shortest bench at the crossings, table in doc/crossings.rst
crossings: logic layout
	python3 scripts/crossings.py

# recovery from an out-of-range conversion, the whole circuit at slow (about 30 CPU minutes)
recovery: logic
	$(SIGNOFF) sim runs/recovery.toml recovery --corner slow

# whole circuit under five fixed-seed mismatch samples at typical (about 80 CPU minutes)
mismatch-loop: logic layout
	$(SIGNOFF) sim runs/mismatch_loop.toml whole --corner tt -j 5

# fixed-seed mismatch at typical, 30 samples: the front end trimmed at 27 C and converted ideally
# (about 5 CPU minutes), the comparator decisions at the RSD tolerance (about 60 CPU minutes) and
# the copier error of one pair (about 75 CPU minutes)
mismatch: logic layout
	$(SIGNOFF) sim runs/mismatch.toml frontend_mismatch --corner tt
	$(SIGNOFF) sim runs/mismatch.toml decision --corner tt
	$(SIGNOFF) sim runs/mismatch.toml copier_error --corner tt

# whole circuit at slow and at ss, 27 C, 1.62 V from forced starts (about 110 CPU minutes)
starts: logic layout build/logic/ft_logic_unknown_start.vvp
	$(SIGNOFF) run -j 6 runs/starts.toml

build/logic/ft_logic_unknown_start.vvp: $(LOGIC_SOURCES) $(COSIM_WRAPPER) tests/cases/ft_logic_unknown_start.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s ft_logic_unknown_start $(LOGIC_SOURCES) $(COSIM_WRAPPER) tests/cases/ft_logic_unknown_start.sv

# whole circuit at ss and ff, -40, 27 and 125 C and 1.62 V (about 100 CPU minutes)
crossings-whole: logic layout
	$(SIGNOFF) run -j 6 runs/crossings_whole.toml

# calibration check windows: calibration currents and copier error at the corners and crossings, the
# currents over 30 mismatch samples at tt, slow and fast (about 15 CPU minutes), then the windows
# against the whole bench's logs
WHOLE_LOGS ?= $(wildcard build/signoff/*/spec/whole/*/command.log)

calibration-windows: layout
	python3 scripts/calibration_windows.py
	python3 scripts/calibration_windows.py analyse $(WHOLE_LOGS)

# datasheet plots in doc/plots from a signoff run (RUN=folder for another one)
RUN ?= build/signoff/foytherm
PLOT_VENV := build/plot-venv

plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python scripts/plots.py $(RUN)

# install matplotlib from PyPI in the project's own environment
$(PLOT_VENV)/installed:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet matplotlib==3.11.2
	touch $@

# OpenROAD flow of the logic on sky130hd into build/flow, 2 cores unless NUM_CORES says otherwise
flow:
	sh flow/run.sh
