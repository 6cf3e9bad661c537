# BOTAQ build and test

# Benches and tests use the packages that .ci/setup installs in build/venv
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
VERILATOR ?= verilator
KIT_KLAYOUT ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
INPUT ?= 0.3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo test unit logic logic-reset model model-test flow layout picture plots rules crossings signoff clean

all: build/botaq_seq.vvp circuits/cdac.spice benches/steps.sp benches/sampler.sp build/layout/frontend.gds \
     build/model/botaq_model

build/botaq_seq.vvp: rtl/botaq_seq_cosim.sv rtl/botaq_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Real-number model, with the sequencer first and the packages before their users
MODEL_ANALOG := model/botaq_plates_pkg.sv model/botaq_text_pkg.sv model/botaq_random.sv \
                model/botaq_params.sv model/botaq_analog.sv
MODEL_SOURCES := rtl/botaq_seq.sv $(MODEL_ANALOG) model/botaq_model.sv model/botaq_energy.sv \
                 model/botaq_dnl_search.sv model/botaq_model_run.sv
MODEL_TEST_SOURCES := model/botaq_random.sv model/botaq_energy.sv model/botaq_dnl_search.sv \
                      tests/model/reference_sar.sv tests/model/botaq_model_test.sv
VERILATOR_FLAGS := --binary --timing --build-jobs 1

build/botaq_seq_tb.vvp: rtl/botaq_seq_tb.sv rtl/botaq_seq_cosim.sv rtl/botaq_seq.sv $(MODEL_ANALOG)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s botaq_seq_tb -o $@ $^

build/botaq_reset_tb.vvp: rtl/botaq_reset_tb.sv rtl/botaq_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

circuits/cdac.spice: circuits/gen_cdac.py
	$(PYTHON) circuits/gen_cdac.py

model: build/model/botaq_model

build/model/botaq_model: $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module botaq_model_run -Mdir build/model/botaq_model.dir \
	  -o ../botaq_model $^

build/model/botaq_model_test: $(MODEL_TEST_SOURCES)
	mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module botaq_model_test \
	  -Mdir build/model/botaq_model_test.dir -o ../botaq_model_test $^

build/model/botaq_model.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s botaq_model_run -o $@ $^

build/model/botaq_model_test.vvp: $(MODEL_TEST_SOURCES)
	mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s botaq_model_test -o $@ $^

MODEL_BUILDS := build/model/botaq_model build/model/botaq_model_test \
                build/model/botaq_model.vvp build/model/botaq_model_test.vvp

model-test: $(MODEL_BUILDS)
	bash tests/model/run_tests.sh verilator
	bash tests/model/run_tests.sh icarus

benches/steps.sp: benches/gen_steps.py
	$(PYTHON) benches/gen_steps.py

benches/sampler.sp: benches/gen_sampler.py benches/gen_steps.py
	$(PYTHON) benches/gen_sampler.py

# Front-end layout from its klayout.db script
layout: build/layout/frontend.gds

# The kit's PCell library writes a fixed file name in TMPDIR while it loads, so two
# builds at once (fault copies) clash there, and KLayout then exits 0 without running the
# script. Each KLayout run gets its own TMPDIR, and the old GDS is removed first so that
# a build that writes none fails.
klayout_run = scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r $(1); \
  status=$$?; rm -rf $$scratch; test $$status -eq 0

build/layout/frontend.gds: layout/frontend.py
	mkdir -p build/layout
	rm -f $@
	$(call klayout_run,layout/frontend.py)
	test -s $@

# Datasheet plots from the model bench at the slow corner and the convert bench at typical
# signoff sim judges the rows of the one corner it runs; the plots are drawn either way
# and the plot script fails on any record that the runs did not write.
plots: all
	$(SIGNOFF) sim signoff/botaq.toml model --corner slow -j 1 --out build/plots/model || true
	$(SIGNOFF) sim signoff/botaq.toml convert --corner typical -j 1 --out build/plots/convert || true
	$(PYTHON) doc/plots.py --model build/plots/model/spec/model/slow --model-corner slow \
	  --convert build/plots/convert/spec/convert/typical --convert-corner typical

# Picture of the front end for the documents
picture: doc/frontend.png

doc/frontend.png: build/layout/frontend.gds layout/picture.py
	$(call klayout_run,layout/picture.py)

# One transistor-level conversion at the typical corner
# signoff sim exits 1 here because a single input leaves the line rows unmeasured,
# so the target reads the printed code instead.
demo: all
	$(SIGNOFF) sim signoff/botaq.toml convert --corner typical --at input=$(INPUT) > build/demo.log || true
	grep -v '^row ' build/demo.log
	$(PYTHON) benches/demo.py build/demo.log

unit:
	$(PYTHON) -m pytest -q tests

# Sequencer testbench against the model; the logic bench passes +figures, so that a
# miss prints its count and exits 0
logic: build/botaq_seq_tb.vvp
	$(VVP) -n build/botaq_seq_tb.vvp +params=tests/cases/ideal.params $(FIGURES)

# Reset test, with +figures from its bench as above
logic-reset: build/botaq_reset_tb.vvp
	$(VVP) -n build/botaq_reset_tb.vvp $(FIGURES)

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# LU.b and wide-metal spacing on the front-end layout, beside the kit's DRC
rules: build/layout/frontend.gds
	$(PYTHON) layout/rules.py build/layout/frontend.gds frontend

# Every bench at the crossings of the ranges, outside CI, and its table in doc/
crossings: all
	$(PYTHON) crossings/run.py
	$(PYTHON) doc/crossings.py build/crossings

# signoff gives each bench one core, so each bench runs its ngspice processes one at a time
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  BOTAQ_BENCH_JOBS=1 $(SIGNOFF) run $$config || exit 1; \
	done

test: all unit logic logic-reset model-test signoff

clean:
	rm -rf build
