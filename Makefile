# the kit's ngspice set-up reads PDK, and the machine's environment names another kit
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := signoff ngspice tclsh magic openvaf
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all check tools test signoff pending corners crossings ladder-transient layout picture model plots yield linearity

# the whole circuit at typical: output current at every code, transistors beside the model
all: tools layout model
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

# magic writes its cells into the current folder, and a stale generated cell comes back empty
layout:
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag *.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ladder.tcl > magic.log 2>&1 && \
	  test -s ladder.gds || { cat magic.log; exit 1; }

# the Verilog-A model, compiled for ngspice; signoff loads it in every run
model: build/moibias.osdi

build/moibias.osdi: model/moibias.va
	@mkdir -p build
	openvaf model/moibias.va -o $@

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ladder.gds doc/ladder_layout.png

# only SIGNOFF PASS is signed off; OPEN means every failure stands in signoff/pending.
# The configurations run side by side, each whole, and their logs print in turn.
signoff: layout model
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
corners: tools layout
	@for bench in top ladder startup supply compliance loop; do \
	  for corner in tt slow fast; do signoff sim signoff/moibias.toml $$bench --corner $$corner; done; \
	done

# the shortest bench of each block at the crossings of the ranges, seven at a time
CROSSINGS := ss_hot_wcs ss_hot_bcs ss_cold_bcs ff_cold_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := supply startup compliance loop top

crossings: tools layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P 7 -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.txt 2>&1; echo "== $$0 $$1"; cat build/crossings/$$0-$$1.txt'

# the ratio row's seeds at slow, -40 C, read from a transient instead of operating points
ladder-transient: tools layout
	signoff sim signoff/moibias.toml ladder_transient --corner slow --samples 20 --at temp=-40 --out build/ladder-transient

# the datasheet's curves from the records of one signoff run of signoff/moibias.toml;
# RUN names that run in every plot, for example RUN="CI, commit abc1234, 2026-12-21"
RUN_FOLDER ?= build/signoff/moibias
plots: model
	@test -n "$(RUN)" || { echo 'name the run: make plots RUN="..."'; exit 1; }
	tclsh doc/plots.tcl $(RUN_FOLDER) "$(RUN)"

# Long sweeps, too long for CI; their last results and dates go into the datasheet.
# yield: the ratio rows at 300 seeds on the extracted ladder, slow and fast, -40 and 85 C
yield: tools layout model
	@mkdir -p build/yield
	for corner in slow fast; do \
	  signoff sim signoff/moibias.toml ladder --corner $$corner --samples 300 --out build/yield/$$corner \
	    > build/yield/$$corner.txt 2>&1; tail -n 4 build/yield/$$corner.txt; \
	done

# linearity: the model bench (transistors at all 256 codes, INL and DNL, model error)
# at every corner over temperature and supply
linearity: tools layout model
	@mkdir -p build/linearity
	for corner in tt slow fast; do \
	  signoff sim signoff/moibias.toml model --corner $$corner --samples 0 -j 1 \
	    --at temp=-40,27,85 --at vdd=1.08,1.2,1.32 --out build/linearity/$$corner \
	    > build/linearity/$$corner.txt 2>&1; cat build/linearity/$$corner.txt; \
	done
