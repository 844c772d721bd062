CORNER ?= tt
N ?= 21
export N
export SPICE_USERINIT_DIR := $(CURDIR)/benches/ngspice
export TMPDIR ?= /tmp

SIGNOFF_CONFIG := signoff/pll.toml

.PHONY: all meas tables dco loop prescaler bbpd dcc div2 clock clock-codes clock-test loop-codes loop-test logic cosim model model-build model-codes model-test layout datasheet check clean

all: meas cosim

# MEASUREMENT LIBRARY
meas:
	cmake -S meas -B build/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build build/meas -j4
	ctest --test-dir build/meas --output-on-failure

# SIZING TABLES
tables:
	bash tables/sweep.sh

# LOGIC IN THE LOOP DECKS
cosim:
	bash benches/cosim/build.sh

# BENCHES AT ONE CORNER
# The two dco benches run one after the other, and the table is written even when a row misses.
# The band for 350 MHz has its own configuration, because the check leaves its sweeps to this target.
DCO_RUN = build/signoff/pll.sim.dco/spec/dco/$(CORNER)
DCO350_RUN = build/signoff/pll-dco350.sim.dco350/spec/dco350/$(CORNER)

dco: meas
	status=0; \
	signoff sim $(SIGNOFF_CONFIG) dco --corner $(CORNER) || status=1; \
	signoff sim benches/dco350.toml dco350 --corner $(CORNER) || status=1; \
	mkdir -p build/tables; \
	{ cat $(DCO_RUN)/dco_table.csv && grep -E '^(fine|ffine),' $(DCO350_RUN)/dco_table.csv; } \
	    > build/tables/dco_$(CORNER).csv || status=1; \
	exit $$status

loop: meas cosim model-build
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

prescaler bbpd dcc div2 clock: meas
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

# NOMINAL TRIM CODES
# The clock bench's full search on nominal devices at every corner, written to benches/clock_codes.csv.
clock-codes: meas
	python3 benches/clock_codes.py

# RECORDED LOOP STARTS
# The loop bench's band-middle search at every corner, written to benches/loop_codes.csv.
loop-codes: meas cosim model-build
	python3 benches/loop_codes.py

clock-test:
	python3 benches/clock_test.py

loop-test:
	python3 benches/loop_test.py

logic:
	bash tb/run.sh

# LOOP MODEL
# make model [CORNER=tt] runs the model bench and records its figures; STEP=M also steps N to M in lock.
model-build:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j4
	ctest --test-dir build/model --output-on-failure

MODEL_RUN = build/signoff/pll.sim.model/spec/model/$(CORNER)

# signoff sim fails when a row misses, and the figures are kept all the same.
model: meas model-build
	-signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER)
	cp $(MODEL_RUN)/command.log build/model/result_$(CORNER).txt
	grep "^lock_time_us = " build/model/result_$(CORNER).txt
ifdef STEP
	build/model/strobe-model nstep --n $(N) --to $(STEP) \
		--table $(MODEL_RUN)/model_table.csv --figures $(MODEL_RUN)/model_figures.txt \
		--out build/model/step_$(N)_$(STEP)_$(CORNER).csv | tee build/model/step_$(N)_$(STEP)_$(CORNER).txt
endif

# OPERATING CODES
# The model bench's probe search at every corner, written to benches/model_codes.csv.
model-codes: meas model-build
	python3 benches/model_codes.py

model-test:
	python3 benches/model_test.py

# NOT BUILT YET
layout datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

# WHOLE CHECK
check:
	bash tests/check.sh

clean:
	rm -rf build
