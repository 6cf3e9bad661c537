# BOTAQ build and test

# Benches and tests use the packages that .ci/setup installs in build/venv
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
KIT_KLAYOUT ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
INPUT ?= 0.3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo test unit logic flow layout picture rules signoff clean

all: build/botaq_seq.vvp circuits/cdac.spice benches/steps.sp build/layout/frontend.gds

build/botaq_seq.vvp: rtl/botaq_seq_cosim.sv rtl/botaq_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/botaq_seq_tb.vvp: rtl/botaq_seq_tb.sv rtl/botaq_seq_cosim.sv rtl/botaq_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $^

circuits/cdac.spice: circuits/gen_cdac.py
	$(PYTHON) circuits/gen_cdac.py

benches/steps.sp: benches/gen_steps.py
	$(PYTHON) benches/gen_steps.py

# Front-end layout from its klayout.db script
layout: build/layout/frontend.gds

build/layout/frontend.gds: layout/frontend.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/frontend.py

# Picture of the front end for the documents
picture: doc/frontend.png

doc/frontend.png: build/layout/frontend.gds layout/picture.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py

# One transistor-level conversion at the typical corner
# signoff sim exits 1 here because a single input leaves the line rows unmeasured,
# so the target checks for the printed code instead.
demo: all
	$(SIGNOFF) sim signoff/botaq.toml convert --corner typical --at input=$(INPUT) > build/demo.log || true
	grep -v '^row ' build/demo.log
	grep -q ': code=[0-9]' build/demo.log

unit:
	$(PYTHON) -m pytest -q tests

logic: build/botaq_seq_tb.vvp
	$(VVP) -n build/botaq_seq_tb.vvp

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# LU.b and wide-metal spacing on the front-end layout, beside the kit's DRC
rules: build/layout/frontend.gds
	$(PYTHON) layout/rules.py build/layout/frontend.gds frontend

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: all unit logic signoff

clean:
	rm -rf build
