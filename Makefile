# python3 must be 3.11 or newer; the venv keeps the project's packages apart from the system's
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/timingstrip.toml
# every cell unless named, as a fault's build does for the one cell that its patch touches
CELLS ?=

.PHONY: all setup gds extract lef lib verilog build views signoff study test clean

# run a step and print its wall time and the CPU time (user plus sys) of the processes it waited
# for, read from the recipe shell's own cutime and cstime
define timed
	@start=$$(date +%s); $(2); status=$$?; read -r -a stat < /proc/$$$$/stat; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s wall, $$(( (stat[15] + stat[16]) / $$(getconf CLK_TCK) )) s CPU"; \
	exit $$status
endef

all: signoff

setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(call timed,setup,python3 -m venv $(VENV) && $(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]')
	touch $@

gds: setup
	$(call timed,gds,$(PYTHON) -m timingstrip gds --out build/gds $(CELLS))

extract: gds
	$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

lef: gds
	$(call timed,lef,$(PYTHON) -m timingstrip lef --gds build/gds --out build/lef)

# one ngspice process per cell, arc or constraint, and corner, on every core
lib: extract lef
	$(call timed,characterisation,$(PYTHON) -m timingstrip lib)

verilog: lib
	$(call timed,verilog,$(PYTHON) -m timingstrip verilog)

# copies the views just built over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# every view that signoff and the tests read, each drawn once
build: gds lef extract lib verilog

signoff: build
	$(call timed,signoff,signoff run $(CONFIG))

# sizing study of shd_buf_x8 for its description; not part of the sign-off
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_16
study: extract
	signoff extract $(CONFIG) $(KIT_CELLS)
	$(PYTHON) -m timingstrip.shd_study factors
	$(PYTHON) -m timingstrip.shd_study sweep
	$(PYTHON) -m timingstrip.shd_study compare

# pytest reads what build drew, one worker a core; the tests that share a costly module fixture
# carry one xdist_group, so that it runs once. The tests marked after_signoff read what signoff
# run has just left, such as a fault's run
WORKERS ?= $(shell nproc)
test: build
	$(call timed,pytest,$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadgroup --durations=15)
	$(call timed,signoff,signoff run $(CONFIG))
	$(call timed,pytest after signoff,$(PYTHON) -m pytest -q -m after_signoff)

clean:
	rm -rf build
