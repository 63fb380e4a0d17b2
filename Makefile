CONFIG := signoff/aboard_tick.toml
CORNER ?= tt
TEMP ?=
TRIM ?= 32
IFM ?=
FM ?=
JOBS ?= 2
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
# the layout scripts need the klayout module, which this interpreter has
export PYTHON_EXE ?= /opt/eda/bin/python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)
# drawn leaf cells, the core signed off in signoff/osc_core.toml and the blocks in signoff/blocks.toml
BLOCKS := bias_dac fm_input timing_r timing_c level_up level_down
DRAWN := osc_core $(BLOCKS)
# the MOS decoupling capacitors of the top level, drawn but with no schematic of their own
DECAPS := decap_vdd decap_vddl decap_vmid
GDS := $(DRAWN:%=build/gds/%.gds) $(DECAPS:%=build/gds/%.gds)
# their extractions with parallel fingers folded, which every bench that holds them simulates, and the whole
# macro's, which every bench that holds the top simulates
MERGED := $(DRAWN:%=build/merged/%.spice) build/merged/aboard_tick.spice
# a comma inside an argument of $(call) has to be written as $(comma)
comma := ,

.PHONY: tb test gds merged rules layout abstract signoff lock span span-mc vmid rtc dvccta stab mc crossings model trim code-step logic flow fm clean

# signoff sim also judges rows of other codes and settings, so its exit status is ignored here and the run
# fails only where one of the four figures is missing
TB_FIGURES := freq_mhz duty_pct idd_ma swing_pct
TB_SETTINGS := $(if $(TEMP),--at temp=$(TEMP)) --at trim=$(TRIM) $(if $(IFM),--at ifm=$(IFM)) $(if $(FM),--at fm=$(FM))

tb: $(MERGED)
	@mkdir -p build
	@$(SIM) osc --corner $(CORNER) $(TB_SETTINGS) --samples 0 -j 1 --out build/tb > build/tb.log 2>&1 || true
	@grep "^osc " build/tb.log | sed 's/:.*//'
	@status=0; for figure in $(TB_FIGURES); do \
	  value=$$(grep "^osc " build/tb.log | tr ',' '\n' | sed -n "s/^ *$$figure=\([-+0-9.eE]*\)$$/\1/p"); \
	  if [ -n "$$value" ]; then echo "$$figure = $$value"; else echo "$$figure missing, see build/tb.log"; status=1; fi; \
	done; exit $$status

test:
	$(PYTHON) -m unittest discover -s tests -v

gds: $(GDS) build/gds/aboard_tick.gds

build/gds/osc_core.gds: layout/osc_core.py layout/dvccta.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< osc_core $@

build/gds/bias_dac.gds build/gds/fm_input.gds: build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $* $@

build/gds/timing_r.gds build/gds/timing_c.gds: build/gds/%.gds: layout/timing.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $* $@

build/gds/level_up.gds build/gds/level_down.gds: build/gds/%.gds: layout/%.py layout/level_row.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $* $@

$(DECAPS:%=build/gds/%.gds): build/gds/%.gds: layout/decap.py layout/draw.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $* $@

# the top reads every block's GDS from its own folder and places it by its box and labels
build/gds/aboard_tick.gds: layout/aboard_tick.py layout/draw.py $(GDS)
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< aboard_tick $@

# the macro's LEF abstract and black-box Verilog, from the top's GDS and its port table
abstract: build/lef/aboard_tick.lef

build/lef/aboard_tick.lef build/verilog/aboard_tick.v &: build/gds/aboard_tick.gds layout/abstract.py layout/aboard_tick.py
	$(PYTHON_EXE) layout/abstract.py $< build/lef/aboard_tick.lef build/verilog/aboard_tick.v
	yosys -q -p "read_verilog build/verilog/aboard_tick.v"

# signoff extract refuses a configuration whose extracted files are missing, so they are emptied for it, and its
# log goes to build/extract rather than to the sign-off run's folder, which it would empty
merged: $(MERGED)

build/merged/osc_core.spice: build/gds/osc_core.gds tools/merge_extracted.py cells/osc_core.spice cells/dvccta.spice
	signoff extract -D osc_core= --out build/extract signoff/osc_core.toml osc_core
	$(PYTHON) tools/merge_extracted.py build/extracted/osc_core.spice $@

$(BLOCKS:%=build/merged/%.spice): build/merged/%.spice: build/gds/%.gds tools/merge_extracted.py cells/%.spice
	signoff extract $(BLOCKS:%=-D %=) --out build/extract signoff/blocks.toml $*
	$(PYTHON) tools/merge_extracted.py build/extracted/$*.spice $@

build/merged/aboard_tick.spice: build/gds/aboard_tick.gds build/lef/aboard_tick.lef tools/merge_extracted.py $(DRAWN:%=cells/%.spice) cells/dvccta.spice cells/aboard_tick.spice
	signoff extract -D aboard_tick= --out build/extract signoff/macro.toml aboard_tick
	$(PYTHON) tools/merge_extracted.py build/extracted/aboard_tick.spice $@

# LU.b and the wide-metal spaces, which the project measures itself on every drawn cell; timing_c holds
# capacitor plates alone, so it is named passive and its latch-up part must find no diffusion at all
PASSIVE := timing_c
rules: $(GDS) build/gds/aboard_tick.gds
	@for cell in $(DRAWN) $(DECAPS) aboard_tick; do \
	  case " $(PASSIVE) " in *" $$cell "*) flag=--passive ;; *) flag= ;; esac; \
	  echo "== layout rules of $$cell"; \
	  $(PYTHON_EXE) tools/layout_rules.py build/gds/$$cell.gds $$cell $$flag || exit 1; \
	done

# drc, lvs in netgen, extraction and each block's own rows, then the whole macro's, with its lef and its row at tt
layout: $(MERGED) rules
	signoff run signoff/osc_core.toml -j $(JOBS)
	signoff run signoff/blocks.toml -j $(JOBS)
	signoff run signoff/macro.toml -j $(JOBS)

# the committed pictures of the drawn cells
LAYOUT_PICTURES := $(DRAWN:%=doc/%_layout.png) doc/aboard_tick_layout.png
.PHONY: pictures
pictures: $(LAYOUT_PICTURES)

doc/osc_core_layout.png: build/gds/osc_core.gds
	$(PYTHON_EXE) layout/osc_core.py osc_core $< --png $@

doc/bias_dac_layout.png doc/fm_input_layout.png: doc/%_layout.png: build/gds/%.gds
	$(PYTHON_EXE) layout/$*.py $* $< --png $@

doc/timing_r_layout.png doc/timing_c_layout.png: doc/%_layout.png: build/gds/%.gds
	$(PYTHON_EXE) layout/timing.py $* $< --png $@

doc/level_up_layout.png doc/level_down_layout.png: doc/%_layout.png: build/gds/%.gds
	$(PYTHON_EXE) layout/$*.py $* $< --png $@

doc/aboard_tick_layout.png: build/gds/aboard_tick.gds
	$(PYTHON_EXE) layout/aboard_tick.py aboard_tick $< --png $@

signoff: $(MERGED)
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# sim runs one setting into build/NAME.log and prints its figures; rows of other settings are judged
# by signoff sim too, so the exit status comes from the figures, not from the rows
# a third argument names another configuration
define sim_figures
	@mkdir -p build
	@signoff sim $(or $(3),$(CONFIG)) $(2) -j $(JOBS) --out build/$(1) > build/$(1).log 2>&1 || true
	@grep -E "^(osc|dac|dvccta|levels|rtc|stab|startup|model|trim|code_step|logic|fm_static|fm_sweep|fm_step) " build/$(1).log
	@! grep -q "ngspice:\|gave no value" build/$(1).log
endef

# trim span at both process extremes
span: $(MERGED)
	$(call sim_figures,span,osc --corner ss$(comma)ff --at trim=0$(comma)63 --samples 0)

# span ends under mismatch, 30 samples at ss code 63 and at ff code 0
span-mc: $(MERGED)
	$(call sim_figures,span_mc_ss,osc --corner ss --at trim=63 --samples 30)
	$(call sim_figures,span_mc_ff,osc --corner ff --at trim=0 --samples 30)

# mid-rail source impedance, 200 ohm against 1 ohm
vmid: $(MERGED)
	$(call sim_figures,vmid,osc --corner tt --at trim=32 --at rvmid=200$(comma)1 --samples 0)

# timing resistor alone over temperature
rtc:
	$(call sim_figures,rtc,rtc --corner tt$(comma)ss$(comma)ff --at temp=-40$(comma)27$(comma)125)

dvccta:
	$(call sim_figures,dvccta,dvccta --corner tt$(comma)ss$(comma)ff --samples 0)

stab: $(MERGED)
	$(call sim_figures,stab,stab --corner tt$(comma)ss$(comma)ff)

# duty cycle with 200 mismatch samples at both trim ends
mc: $(MERGED)
	$(call sim_figures,mc,osc --corner tt --at trim=0$(comma)63 --samples 200)

# crossings of process, passives, temperature and supply that the locked corners leave out
# benches/crossings.toml holds no rows, so its figures are compared with the specification's rows by hand
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := --corner ss_hot$(comma)ff_cold$(comma)ss_bcs$(comma)ff_wcs$(comma)ss_wide$(comma)ff_wide

crossings: $(MERGED)
	$(call sim_figures,crossings_dac,dac $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_dvccta,dvccta $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_levels,levels $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_rtc,rtc $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_osc,osc $(CROSSING_CORNERS) --at trim=0$(comma)63,$(CROSSINGS))
	$(call sim_figures,crossings_startup,startup $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_stab,stab $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_fm_static,fm_static $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_fm_sweep,fm_sweep $(CROSSING_CORNERS),$(CROSSINGS))
	$(call sim_figures,crossings_fm_step,fm_step $(CROSSING_CORNERS),$(CROSSINGS))

# the model fitted at every corner against the transistor macro at codes 0, 32 and 63, and the trim search on each fit
model: $(MERGED)
	$(call sim_figures,model,model --corner tt$(comma)ss$(comma)ff)

# the trim search on the model fitted at tt, then the transistor macro at the chosen code, which goes to build/trim/code
trim: $(MERGED)
	@rm -f build/trim/code
	$(call sim_figures,trim_run,trim --corner tt)
	@test -s build/trim/code || { echo "trim: no code was chosen, see build/trim_run.log"; exit 1; }
	@echo "trim code at tt: $$(cat build/trim/code)"

# the trim code changed twice while the macro runs, every period printed, which sets the trim search's settle time
code-step: $(MERGED)
	$(call sim_figures,code_step,code_step --corner tt$(comma)ss$(comma)ff)
	@for log in build/code_step/spec/code_step/*/run.log; do echo "$$log"; grep "^period" "$$log"; done

# the fm benches at tt, ss and ff, each run's figures as its post script printed them
FM_BENCHES := fm_static fm_sweep fm_step

fm: $(MERGED)
	@mkdir -p build
	@for bench in $(FM_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt$(comma)ss$(comma)ff -j $(JOBS) --out build/$$bench > build/$$bench.log 2>&1 || true; \
	done
	@for log in $(foreach bench,$(FM_BENCHES),build/$(bench)/spec/$(bench)/*/post.log); do echo "$$log"; cat "$$log"; done
	@! grep -q "ngspice:\|gave no value" $(foreach bench,$(FM_BENCHES),build/$(bench).log)

# the trim search's bench cases and reset test in Icarus, and its stock flow
logic:
	$(call sim_figures,logic,logic)

flow:
	NUM_CORES=$(JOBS) $(PYTHON) tools/flow_report.py --out build/flow

clean:
	rm -rf build

# the datasheet, read from the sign-off runs of the four configurations, which it never starts; it runs the two
# drift points at 27 C that the sign-off leaves out, again whenever the sign-off run is newer
DATASHEET_PYTHON ?= /usr/bin/python3
DATASHEET_RUNS := --aboard build/signoff/aboard_tick --core build/signoff/osc_core --blocks build/signoff/blocks --macro build/signoff/macro
DATASHEET_DRIFT := build/datasheet/drift_27
DATASHEET_DRIFT_RUN := signoff sim $(CONFIG) drift --corner tt --at temp=27 --at vdd=3.0$(comma)3.6 -j $(JOBS) --out $(DATASHEET_DRIFT)

.PHONY: datasheet
datasheet: $(MERGED)
	@$(DATASHEET_PYTHON) -c "import matplotlib" 2>/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-matplotlib; } || true
	@$(DATASHEET_PYTHON) -c "import matplotlib" || { echo "datasheet: $(DATASHEET_PYTHON) has no matplotlib, and python3-matplotlib could not be installed"; exit 1; }
	$(PYTHON) tools/datasheet.py check $(DATASHEET_RUNS)
	@mkdir -p $(dir $(DATASHEET_DRIFT))
	@$(PYTHON) tools/datasheet.py drift-ready $(DATASHEET_RUNS) --drift $(DATASHEET_DRIFT) >/dev/null 2>&1 || { \
	  echo "$(DATASHEET_DRIFT_RUN)"; \
	  $(DATASHEET_DRIFT_RUN) > $(DATASHEET_DRIFT).log 2>&1 || echo "datasheet: signoff sim exited with an error, see $(DATASHEET_DRIFT).log"; }
	$(DATASHEET_PYTHON) tools/datasheet_plots.py --aboard build/signoff/aboard_tick --drift $(DATASHEET_DRIFT) --output doc
	$(PYTHON) tools/datasheet.py write $(DATASHEET_RUNS) --drift $(DATASHEET_DRIFT) --drift-command "$(DATASHEET_DRIFT_RUN)" --output doc/datasheet.rst
