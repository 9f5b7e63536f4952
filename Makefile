# foytherm build and test

SIGNOFF ?= signoff
CONFIG := signoff/foytherm.toml
LOGIC_SOURCES := $(wildcard rtl/*.sv)
VVP := build/logic/ft_logic_cosim.vvp

.PHONY: all logic test main signoff transfer clean blocks layout crossings recovery mismatch mismatch-loop

all: logic

# co-simulation image of the logic for ngspice's d_cosim
logic: $(VVP)

$(VVP): $(LOGIC_SOURCES)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s ft_logic_cosim $(LOGIC_SOURCES)

# project tests (measurement scripts, logic test benches and mutants)
test: logic
	python3 -m pytest -q tests

# main job: the whole circuit at typical
# signoff sim exits non-zero while rows such as model_agreement wait for the model, so the
# printed codes decide the result
main: logic
	-$(SIGNOFF) sim $(CONFIG) whole --corner tt
	grep -h '^whole: code' build/signoff/foytherm.sim.whole/spec/whole/tt/command.log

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
	mkdir -p build
	printf '%s\n' 'include = "signoff/foytherm.limits.toml"' '[library]' \
	  'cells = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'schematic = "spice/{cell}.spice"' > build/blocks.toml
	for cell in ft_pnp_pair ft_mirror ft_copier; do printf '%s\n' '[[cell]]' "name = \"$$cell\"" \
	  "layout = \"build/layout/$$cell.mag\"" 'parasitics = "c"' >> build/blocks.toml; done
	for bench in $(BLOCK_BENCHES); do \
	  printf '%s\n' '[[bench]]' "name = \"$$bench\"" "deck = \"benches/$$bench.sp\"" >> build/blocks.toml; done
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim build/blocks.toml $$bench --corner $(CORNER) || exit 1; done
	sed 's/^let headroom = 0$$/let headroom = 1/' benches/copier_loop.sp > build/copier_headroom.sp
	printf '%s\n' 'include = "signoff/foytherm.limits.toml"' '[library]' \
	  'cells = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'schematic = "spice/{cell}.spice"' '[[bench]]' 'name = "copier_headroom"' \
	  'deck = "build/copier_headroom.sp"' > build/headroom.toml
	$(SIGNOFF) sim build/headroom.toml copier_headroom --corner $(CORNER)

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
	mkdir -p build
	printf '%s\n' 'include = "signoff/foytherm.limits.toml"' '[library]' \
	  'cells = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'schematic = "spice/{cell}.spice"' '[spice]' 'options = "reltol=1e-4"' '[[bench]]' 'name = "recovery"' \
	  'command = "python3 benches/recovery.py"' \
	  'cell = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'minutes = 60' > build/recovery.toml
	$(SIGNOFF) sim build/recovery.toml recovery --corner slow

# whole circuit under five fixed-seed mismatch samples at typical (about 80 CPU minutes)
mismatch-loop: logic layout
	mkdir -p build
	printf '%s\n' 'name = "loop_mismatch"' 'kind = "models"' 'kit = "sky130"' '[models]' \
	  'no_liberty = "the whole circuit under mismatch, judged by its rows only"' \
	  '[[corner]]' 'name = "tt"' 'process = "tt"' 'vdd = 1.8' 'temp = 27' '[library]' \
	  'cells = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'schematic = "spice/{cell}.spice"' '[[cell]]' 'name = "ft_pnp_pair"' \
	  'layout = "build/layout/ft_pnp_pair.mag"' 'parasitics = "c"' '[[cell]]' 'name = "ft_copier"' \
	  'layout = "build/layout/ft_copier.mag"' 'parasitics = "c"' '[[cell]]' 'name = "ft_mirror"' \
	  'layout = "build/layout/ft_mirror.mag"' 'parasitics = "c"' '[spice]' 'options = "reltol=1e-4"' \
	  '[[bench]]' 'name = "whole"' 'command = "python3 benches/whole.py"' \
	  'cell = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'minutes = 60' \
	  '[[spec]]' 'name = "main_mismatch"' 'figure = "whole.conversion_error_c"' 'max = 0.5' 'samples = 5' 'unit = "C"' \
	  '[[spec]]' 'name = "first_code_mismatch"' 'figure = "whole.first_code_us"' 'max = 60' 'samples = 5' \
	  'unit = "us"' > build/loop_mismatch.toml
	$(SIGNOFF) sim build/loop_mismatch.toml whole --corner tt -j 5

# fixed-seed mismatch at typical, 30 samples: the front end trimmed at 27 C and converted ideally
# (about 5 CPU minutes), the comparator decisions at the RSD tolerance (about 60 CPU minutes) and
# the copier error of one pair (about 75 CPU minutes)
mismatch: logic layout
	mkdir -p build
	printf '%s\n' 'name = "mismatch"' 'include = "signoff/foytherm.limits.toml"' '[library]' \
	  'cells = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]' \
	  'schematic = "spice/{cell}.spice"' '[[cell]]' 'name = "ft_pnp_pair"' \
	  'layout = "build/layout/ft_pnp_pair.mag"' 'parasitics = "c"' '[[cell]]' 'name = "ft_mirror"' \
	  'layout = "build/layout/ft_mirror.mag"' 'parasitics = "c"' '[[cell]]' 'name = "ft_copier"' \
	  'layout = "build/layout/ft_copier.mag"' 'parasitics = "c"' '[spice]' 'options = "reltol=1e-4"' \
	  '[[bench]]' 'name = "frontend_mismatch"' 'command = "python3 benches/frontend_mismatch.py"' \
	  'cell = ["ft_pnp_pair", "ft_opamp", "ft_mirror"]' \
	  '[[bench]]' 'name = "decision"' 'deck = "benches/decision.sp"' \
	  '[[bench]]' 'name = "copier_error"' 'deck = "benches/copier_error.sp"' \
	  '[[spec]]' 'name = "frontend_trimmed_error"' 'figure = "frontend_mismatch.trimmed_error_c"' 'max = 3.0' \
	  'samples = 30' 'statistic = "3sigma"' 'corners = ["tt"]' 'reason = "mismatch at typical"' 'unit = "C"' \
	  '[[spec]]' 'name = "decisions_mismatch"' 'figure = "decision.decision_errors"' 'max = 0' \
	  'samples = 30' 'corners = ["tt"]' 'reason = "mismatch at typical"' \
	  '[[spec]]' 'name = "copier_curvature_mismatch"' 'figure = "copier_error.copier_curve_dev_lsb"' 'max = 0.5' \
	  'samples = 30' 'corners = ["tt"]' 'reason = "mismatch at typical"' 'unit = "LSB"' > build/mismatch.toml
	$(SIGNOFF) sim build/mismatch.toml frontend_mismatch --corner tt
	$(SIGNOFF) sim build/mismatch.toml decision --corner tt
	$(SIGNOFF) sim build/mismatch.toml copier_error --corner tt
