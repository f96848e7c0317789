SHELL := /bin/bash
PYTHON ?= python3
WORKERS ?= 2
CONFIG := signoff/agcell7.toml

# Each stage prints its wall time after its own counts.
STAGE = @start=$$(date +%s); $(2) || exit 1; echo "stage $(1): $$(( $$(date +%s) - start )) s"

LOGIC_CELLS := agcell7__inv_1 agcell7__and2_1 agcell7__buf_2 agcell7__ha_1 agcell7__fa_28t_1 agcell7__tie_1

# The comparison bench drives with inv_2 and loads with inv_1; the tests measure fa_1 and ha_1.
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__fa_1

# Each pair is one of ours and the kit's cell of the same function.
COMPARE ?= agcell7__ha_1=sky130_fd_sc_hd__ha_1 agcell7__fa_28t_1=sky130_fd_sc_hd__fa_1
COMPARE_CELLS = $(sort $(subst =, ,$(COMPARE)) $(KIT_CELLS))

.PHONY: all test setup views ties access extract characterise models compare pytest signoff pending update lock clean

all: setup views ties access models compare signoff pending

test: setup views ties access models compare pytest signoff pending

setup:
	@command -v patch > /dev/null || (apt-get update -qq && apt-get install -y -qq patch > /dev/null)
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"

views:
	$(call STAGE,views,$(PYTHON) -m agcell7 --workers $(WORKERS) views)

ties: views
	$(call STAGE,ties,$(PYTHON) -m agcell7.ties)

access: views
	$(call STAGE,access,$(PYTHON) -m agcell7.access)

extract: views
	$(call STAGE,extract,signoff extract $(CONFIG) $(LOGIC_CELLS) $(KIT_CELLS))

characterise: extract
	$(call STAGE,characterise,$(PYTHON) -m agcell7.characterise --workers $(WORKERS) $(LOGIC_CELLS))

# Liberty of every corner, then the Verilog models, whose delays come from the typical Liberty.
models: characterise
	$(call STAGE,models,$(PYTHON) -m agcell7.liberty $(LOGIC_CELLS) && $(PYTHON) -m agcell7.verilog --lib build/lib/agcell7_tt_025C_1v80.lib)

# Figures of each pair at every locked corner into build/compare; a miss or an error fails.
compare: views
	$(call STAGE,compare,signoff extract $(CONFIG) $(COMPARE_CELLS) && $(PYTHON) -m benches.compare --workers $(WORKERS) $(COMPARE))

pytest:
	$(call STAGE,pytest,$(PYTHON) -m pytest -q -p no:cacheprovider)

# signoff exits 1 on FAIL and 0 on OPEN or PASS; only a last line SIGNOFF PASS is signed off.
signoff: views
	$(call STAGE,signoff,signoff run $(CONFIG) | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0)

pending:
	@echo "signoff/pending: $$(grep -c '^agcell7:' signoff/pending) open rows"
	@grep '^agcell7:' signoff/pending

update: views models
	$(PYTHON) -m agcell7 update

# The locked pending file is the list signoff's lock check allows, not ours.
lock:
	cd ../shared/lock && find . -type f ! -name pending -exec cp --parents {} $(CURDIR)/ \;

clean:
	rm -rf build
