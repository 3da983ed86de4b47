CELLS := weitrak_enable weitrak_bias weitrak_softstart weitrak_amplifier \
         weitrak_zero weitrak_pass weitrak_divider
BENCHES := regulation stability loadstep startup bias shutdown quiescent psrr
BENCHES += tracking linestep model
CONFIGS := $(wildcard signoff/*.toml)
NETLIST_DIR := build/netlist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

export PDK = ihp-sg13g2

LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
PYTHON_EXE ?= python3

.PHONY: all netlists gds model typical test rules crossings trains datasheet clean

all: netlists model typical

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(abspath $(NETLIST_DIR)) $<
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

# drawn cells, one KLayout script each
gds: $(LAYOUTS)

# the kit's PCell library writes a fixed file in the temporary folder, so each build gets its own
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) $< ; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "no layout for $*"; exit 1; }

# behavioural model, compiled for ngspice
model: build/model/weitrak.osdi

build/model/weitrak.osdi: model/weitrak.va
	@mkdir -p build/model
	openvaf $< -o $@

# LU.b and the wide-metal spacings, measured apart from the kit's deck
rules: gds
	$(PYTHON) -m weitrak_rules $(LAYOUTS)

typical: netlists gds model
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
		signoff sim signoff/weitrak.toml $$bench --corner typical --samples 0 \
			> build/typical/$$bench.log 2>&1 || { cat build/typical/$$bench.log; exit 1; }; \
		grep -E "^($$bench |row )" build/typical/$$bench.log \
			|| { echo "$$bench printed no figures"; exit 1; }; \
	done

test: netlists gds model rules
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# every run is kept, and the target fails if any row misses or any run gives no value
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_cold_high_supply fast_cold_slow_passives \
                    fast_devices_slow_passives slow_devices_fast_passives
CROSSING_BENCHES := regulation stability loadstep amplifier tracking bias wakeup enable restart shutdown
crossings: netlists
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim crossings/weitrak_crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
				--out build/crossings/$$corner.$$bench > build/crossings/$$corner.$$bench.log 2>&1; \
			echo "$$corner $$bench exit $$?" >> build/crossings/runs.txt; \
		done; \
	done
	@grep -h "^row " build/crossings/*.log | tee build/crossings/rows.txt
	@! grep -q -E "missed|not measured" build/crossings/rows.txt

# the model fitted at the three corners, then its long line and load trains, outside CI;
# the target fails on a missed row, a step left unsettled or ringing that does not die out
trains: netlists gds model
	@rm -rf build/trains && mkdir -p build/trains
	signoff sim signoff/weitrak.toml model --corner typical,slow_cold,fast_hot --samples 0 -j 3 \
		--out build/trains/fit > build/trains/fit.log 2>&1 || { cat build/trains/fit.log; exit 1; }
	@$(PYTHON) -m weitrak_model trains build/trains/fit/spec/model build/trains > build/trains/trains.log 2>&1; \
		status=$$?; cat build/trains/trains.log; exit $$status

# plots and figure table from the signoff run in build/signoff/weitrak and a new PSRR sweep
# the script draws what it can, then fails while an input such as the model's zero table is missing
DATASHEET_RUN ?=
datasheet: netlists gds
	@test -s build/signoff/weitrak/spec/values.csv \
		|| { echo "no signoff run in build/signoff/weitrak: run make test first"; exit 1; }
	@mkdir -p build/datasheet
	signoff sim signoff/weitrak.toml psrr --corner typical,slow_cold,fast_hot --samples 0 -j 2 \
		--out build/datasheet/psrr > build/datasheet/psrr.log 2>&1 || { cat build/datasheet/psrr.log; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py weitrak_amplifier doc/weitrak_amplifier_layout.png
	$(PYTHON_EXE) doc/plot_layout.py weitrak_zero doc/weitrak_zero_layout.png
	$(PYTHON) doc/plot_datasheet.py $(if $(DATASHEET_RUN),--run "$(DATASHEET_RUN)")

clean:
	rm -rf build
