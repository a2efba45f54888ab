PYTHON ?= python3
BUILD := build

.PHONY: all setup rtl layout unit signoff pending test demo clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(BUILD)/rtl/adc_cosim.vvp

$(BUILD)/rtl/adc_cosim.vvp: rtl/adc_correct.sv tb/adc_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ tb/adc_cosim.sv rtl/adc_correct.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/adc_correct.sv; synth -top adc_correct; tee -o $(BUILD)/rtl/adc_correct.stat stat"

layout: $(BUILD)/layout/comparator.gds $(BUILD)/layout/stage1_residue.gds

$(BUILD)/layout/comparator.gds $(BUILD)/layout/stage1_residue.gds: layout/first_stage.py
	$(PYTHON) layout/first_stage.py $@

unit: setup
	$(PYTHON) -m pytest -q tests

CONFIGS := signoff/adc.toml signoff/first_stage.toml

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: rtl unit layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

demo: setup
	mkdir -p $(BUILD)/demo
	SIGNOFF_DIR=$(BUILD)/demo $(PYTHON) benches/adc_bench.py --rate 80e6 --words $(BUILD)/demo/words.txt
	$(PYTHON) doc/plot_words.py $(BUILD)/demo/words.txt $(BUILD)/demo/words.png
	@echo "words beside the ideal ones: $(BUILD)/demo/words.txt, plot: $(BUILD)/demo/words.png"
	@cat $(BUILD)/demo/words.txt

clean:
	rm -rf $(BUILD)
