# the kit's ngspice set-up reads PDK, and the machine's environment names another kit
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := signoff ngspice tclsh magic openvaf
BLOCKS := ladder reference startup
RPPD_BLOCKS := reference
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all check tools test signoff pending corners crossings ladder-transient layout extract picture model plots yield linearity trim-sweep

# the whole circuit at typical: output current at every code, transistors beside the model
all: tools extract model
	signoff sim signoff/moibias.toml model --corner tt --samples 0 --out build/main
	tclsh benches/table.tcl build/main/spec/model/tt

check: tools test signoff pending

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "missing PDK: $(PDK_ROOT)/$(PDK)"; exit 1; }
	@echo 'puts [package require tcltest]' | tclsh >/dev/null 2>&1 || { echo "missing tool: tcltest"; exit 1; }

test:
	tclsh tests/all.tcl

# Each drawn block has its own script and build folder, because magic writes
# its cells into the current folder and a stale generated cell comes back empty.
# Blocks with rppd resistors pass through layout/extblock.py, which adds the
# EXTBlock layer that magic does not write.
layout: $(addprefix layout-,$(BLOCKS))

layout-%:
	@mkdir -p build/layout/$*
	cd build/layout/$* && rm -f *.mag *.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 && \
	  test -s $*.gds || { cat magic.log; exit 1; }
	@if echo " $(RPPD_BLOCKS) " | grep -q " $* "; then \
	  $(PYTHON_EXE) layout/extblock.py build/layout/$*/$*.gds build/layout/$*.gds || exit 1; \
	else cp build/layout/$*/$*.gds build/layout/$*.gds; fi

# Magic's extraction with its fingers merged back and its shorted dummies
# dropped, which the configurations simulate in place of the raw extraction
extract: $(addprefix extract-,$(BLOCKS))

# Magic's own extraction comes from a copy of the block's configuration
# without its extracted key, which would hand back the merged netlist.
extract-%: layout-%
	grep -v '^extracted *=' signoff/$*.toml > build/layout/$*/raw.toml
	signoff extract build/layout/$*/raw.toml $* > build/layout/$*/extract.log 2>&1 || { cat build/layout/$*/extract.log; exit 1; }
	head -n 1 build/extracted/$*.spice | grep -q 'extracted by Magic' || { echo "build/extracted/$*.spice is not Magic's extraction"; exit 1; }
	tclsh layout/merge.tcl build/extracted/$*.spice build/layout/$*.merged.spice

# the Verilog-A model, compiled for ngspice; signoff loads it in every run
model: build/moibias.osdi

build/moibias.osdi: model/moibias.va
	@mkdir -p build
	openvaf model/moibias.va -o $@

picture: layout
	@for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/picture.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# only SIGNOFF PASS is signed off; OPEN means every failure stands in signoff/pending.
# The configurations run side by side, each whole, and their logs print in turn.
signoff: extract model
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-$$name.status; \
	  ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/signoff-$$name.status 2>/dev/null || echo missing); \
	  cat build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  echo "signoff $$name: $$verdict (exit $$code)"; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$code" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every bench at the three corners, one at a time, for design work
corners: tools extract
	@for bench in top ladder startup supply compliance loop powerdown wake; do \
	  for corner in tt slow fast; do signoff sim signoff/moibias.toml $$bench --corner $$corner; done; \
	done

# the shortest bench of each block at the crossings of the ranges, seven at a time;
# then the trim bench, with its mismatch seeds, where process and passives pull
# apart at the production test's 27 C and 1.2 V, one crossing at a time
CROSSINGS := ss_hot_wcs ss_hot_bcs ss_cold_bcs ff_cold_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := supply startup compliance loop top
TRIM_CROSSINGS := ff_wcs_27 ss_bcs_27
TRIM_CROSSING_SAMPLES := 40

crossings: tools extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P 7 -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.txt 2>&1; echo "== $$0 $$1"; cat build/crossings/$$0-$$1.txt'
	@for corner in $(TRIM_CROSSINGS); do \
	  signoff sim benches/crossings.toml trim --corner $$corner --samples $(TRIM_CROSSING_SAMPLES) \
	    --at temp=27 --at vdd=1.2 --out build/crossings/$$corner-trim > build/crossings/$$corner-trim.txt 2>&1; \
	  echo "== $$corner trim"; cat build/crossings/$$corner-trim.txt; \
	done

# the ratio row's seeds at slow, -40 C, read from a transient instead of operating points
ladder-transient: tools extract
	signoff sim signoff/moibias.toml ladder_transient --corner slow --samples 20 --at temp=-40 --out build/ladder-transient

# the datasheet's curves from the records of one signoff run of signoff/moibias.toml
# and of one make trim-sweep; RUN and TRIM_RUN name those runs in the plots, for
# example RUN="CI, commit abc1234, 2026-12-21"
RUN_FOLDER ?= build/signoff/moibias
TRIM_FOLDER ?= build/trim-sweep
PLOT_FOLDER ?= doc
plots: model
	@test -n "$(RUN)" || { echo 'name the run: make plots RUN="..." TRIM_RUN="..."'; exit 1; }
	@test -n "$(TRIM_RUN)" || { echo 'name the trim sweep: make plots RUN="..." TRIM_RUN="..."'; exit 1; }
	tclsh doc/plots.tcl $(RUN_FOLDER) "$(RUN)" $(TRIM_FOLDER) "$(TRIM_RUN)" $(PLOT_FOLDER)

# Long sweeps, too long for CI; their last results and dates go into the datasheet.
# yield: the ratio rows at 300 seeds on the extracted ladder, slow and fast, -40 and 85 C
yield: tools extract model
	@mkdir -p build/yield
	for corner in slow fast; do \
	  signoff sim signoff/moibias.toml ladder --corner $$corner --samples 300 --out build/yield/$$corner \
	    > build/yield/$$corner.txt 2>&1; tail -n 4 build/yield/$$corner.txt; \
	done

# linearity: the model bench (transistors at all 256 codes, INL and DNL, model error)
# at every corner over temperature and supply
linearity: tools extract model
	@mkdir -p build/linearity
	for corner in tt slow fast; do \
	  signoff sim signoff/moibias.toml model --corner $$corner --samples 0 -j 1 \
	    --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --out build/linearity/$$corner \
	    > build/linearity/$$corner.txt 2>&1; cat build/linearity/$$corner.txt; \
	done

# trim-sweep: the whole circuit at full code over the 64 trim codes, the model
# bench, and top and loop at trim codes 0 and 63, at every corner. The model
# benches run one at a time after the rest, because each runs eight decks side
# by side. TRIM_SWEEP_PARTS=model, for example, takes one part again.
TRIM_SWEEP_CORNERS := tt slow fast
TRIM_SWEEP_ENDS := 0 63
TRIM_SWEEP_JOBS ?= 4
TRIM_SWEEP_PARTS ?= sweep top loop model
TRIM_SWEEP_RUN := sh -c 'start=$$(date +%s); \
  signoff sim $$0 $$1 --corner $$2 --samples 0 -j 1 --out build/trim-sweep/$$3 > build/trim-sweep/$$3.txt 2>&1; \
  code=$$?; echo "$$code $$(( $$(date +%s) - start ))" > build/trim-sweep/$$3.status; echo "== $$3 exit $$code"'

trim-sweep: tools extract model
	@mkdir -p build/trim-sweep/decks
	@for bench in top loop; do for trim in $(TRIM_SWEEP_ENDS); do \
	  deck=build/trim-sweep/decks/$${bench}_trim$$trim.sp; \
	  sed 's/^\.param trim=28$$/.param trim='$$trim'/' benches/$$bench.sp > $$deck; \
	  [ "$$(grep -c '^\.param trim=' $$deck)" = 1 ] && grep -q "^\.param trim=$$trim$$" $$deck || \
	    { echo "benches/$$bench.sp: no single '.param trim=28' line to set to $$trim"; exit 1; }; \
	done; done
	@for corner in $(TRIM_SWEEP_CORNERS); do for part in $(TRIM_SWEEP_PARTS); do case $$part in \
	  sweep) echo signoff/moibias.toml trim_sweep $$corner $$corner-sweep ;; \
	  model) echo signoff/moibias.toml model $$corner $$corner-model ;; \
	  top|loop) for trim in $(TRIM_SWEEP_ENDS); do \
	    echo benches/trim_sweep.toml $${part}_trim$$trim $$corner $$corner-$$part$$trim; done ;; \
	  *) echo "unknown part $$part" >&2; exit 1 ;; \
	  esac; done; done > build/trim-sweep/runs
	@while read config bench corner name; do rm -f build/trim-sweep/$$name.status; done < build/trim-sweep/runs
	@grep -v ' model ' build/trim-sweep/runs | xargs -r -P $(TRIM_SWEEP_JOBS) -n 4 $(TRIM_SWEEP_RUN)
	@grep ' model ' build/trim-sweep/runs | xargs -r -P 1 -n 4 $(TRIM_SWEEP_RUN)
	@status=0; while read config bench corner name; do \
	  if [ -r build/trim-sweep/$$name.status ]; then read code seconds < build/trim-sweep/$$name.status; \
	  else code=missing; seconds=-; fi; \
	  echo "== $$name ($$bench at $$corner): exit $$code, $$seconds s"; cat build/trim-sweep/$$name.txt; \
	  [ "$$code" = 0 ] || status=1; \
	done < build/trim-sweep/runs; exit $$status
