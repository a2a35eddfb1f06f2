# ANVIL: make writes the models afresh and signs them off; make test runs the tests.

TCLSH := tclsh
ANVIL := $(TCLSH) bin/anvil
STAGE := sh scripts/stage.sh
CELLS := sky130_fd_io__top_xres4v2 sky130_fd_io__top_gpiov2
MODELS := xres4v2_input gpiov2_output gpiov2_3state gpiov2_io
FILES := sky130_fd_io.ibs

# Signoff runs as many commands at once as -j gives. Each corner's pool takes a third of the
# cores, which holds only while the three corners run side by side, so -j is at least 3: with 2,
# the third corner would wait for the first while a core stood idle.
SIGNOFF_CORES := $(shell cores=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); echo $$(( cores < 3 ? 3 : cores )))

CCOMP_MODELS := xres4v2_input gpiov2_3state gpiov2_io
CHARLIB_VENV := build/charlib-venv
CHARLIB := $(CHARLIB_VENV)/bin/charlib

PLOTS_VENV := build/plots-venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python3

.PHONY: all netlist extract assemble check ccomp built-tests signoff plots test clean

all: signoff

netlist:
	for cell in $(CELLS); do $(STAGE) netlist-$$cell $(ANVIL) netlist $$cell || exit 1; done
	$(STAGE) modes $(ANVIL) modes sky130_fd_io__top_gpiov2

extract: netlist
	$(STAGE) extract $(ANVIL) extract $(MODELS)

assemble: extract
	for file in $(FILES); do $(STAGE) assemble-$$file $(ANVIL) assemble $$file || exit 1; done

# The release files must give no finding at all, so an empty list is required, not only exit 0.
# The working files keep every finding in build/check/work/, and each must stand in the pending
# row of its model and corner.
check: assemble
	mkdir -p build/check/work
	for file in $(FILES); do \
		$(ANVIL) check --json build/ibis/$$file > build/check/$${file%.ibs}.json || { cat build/check/$${file%.ibs}.json; exit 1; }; \
		test "$$(cat build/check/$${file%.ibs}.json)" = "[]" || { $(ANVIL) check build/ibis/$$file; echo "make: findings on build/ibis/$$file"; exit 1; }; \
		$(ANVIL) check --json build/ibis/work/$$file > build/check/work/$${file%.ibs}.json || test $$? = 1 || exit 1; \
		$(ANVIL) check --listed build/ibis/work/$$file > build/check/work/$${file%.ibs}.txt || { cat build/check/work/$${file%.ibs}.txt; echo "make: findings on build/ibis/work/$$file that signoff/pending does not list"; exit 1; }; \
	done

# CharLib imports PySpice without declaring it. PyPI serves PySpice 1.5, not the fork that
# CharLib's README asks for, and that release reaches ngspice 45 through libngspice.so.
$(CHARLIB):
	python3 -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check charlib==1.0.0 PySpice==1.5 cffi==2.1.1

# C_comp against CharLib's PAD pin capacitance; a miss must stand in the row ccomp:charlib
ccomp: check $(CHARLIB)
	$(STAGE) ccomp $(ANVIL) ccomp build/ibis/work/sky130_fd_io.ibs $(CCOMP_MODELS)

# tests that read what make has just built; the disabled playback's test reads signoff's runs
built-tests: ccomp
	$(STAGE) built-tests $(TCLSH) tests/all.tcl built/fixtures.test

# signoff exits 0 on OPEN, so its last line is checked here
signoff: built-tests
	$(STAGE) signoff signoff run signoff/anvil.toml -j $(SIGNOFF_CORES) | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -q -E '^SIGNOFF (PASS|OPEN)' || { echo "make: signoff did not pass"; exit 1; }
	$(ANVIL) signoff-check build/signoff/anvil
	$(STAGE) built-tests $(TCLSH) tests/all.tcl built/disabled.test

# matplotlib goes into a venv under build/, because CI runs with an empty HOME
$(PLOTS_PYTHON):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib==3.11.2

# draws what the last make built; signoff's playback runs are read from where it left them
plots: $(PLOTS_PYTHON)
	rm -rf build/plots
	$(STAGE) plot-data $(TCLSH) scripts/plot_data.tcl build/ibis/work/sky130_fd_io.ibs build/playback build/plots/data
	$(STAGE) plots $(PLOTS_PYTHON) scripts/plot.py build/plots/data build/plots

test: $(CHARLIB)
	$(STAGE) test $(TCLSH) tests/all.tcl

clean:
	rm -rf build
