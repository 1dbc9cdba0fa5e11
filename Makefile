# workingload: `make` builds the tool and the default library, `make check` runs the tests and signoff

CORNER ?= tt
FLAVOURS ?= R L SL
LIBRARY_CELLS ?= AOI22xp5 OAI211xp5 XNOR2xp5 MAJx2 BUFx4f INVx1 NAND2xp5
# FAx1 is characterised by `make fax1` and judged, but no merged library holds it (plan:cell:FAx1)
CHECKED_CELLS ?= FAx1
CELLS = $(foreach base,$(LIBRARY_CELLS),$(base)_ASAP7_75t_$(1))
SAMPLE ?= AOI22xp5_ASAP7_75t_R INVx1_ASAP7_75t_L BUFx4f_ASAP7_75t_SL
# signoff runs its faults with OMP_NUM_THREADS=1, which nproc honours, so the cores are counted
# without it; each ngspice still runs one thread
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
LAUNCH ?=

BUILD := build
TOOL := $(BUILD)/cmake/workingload
LIBDIR := $(BUILD)/lib/$(CORNER)
RELEASE := lib/$(CORNER)
STAGE := tools/stage
MAPDIR := $(BUILD)/map

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all tool lib fax1 fax1-validate release-lib sample unit map signoff pending dcalc validate-sample validate held-out-sample ramp-fault-cases opensta check lock packages clean FORCE

all: packages lib

packages:
	tools/install-packages

# ccache keeps its objects in the build folder with paths taken from the project's root, so that
# a copy of the project with its build folder, as signoff's faults check makes, recompiles only
# the files that differ
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := true

tool: packages
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
	$(STAGE) tool -- cmake --build $(BUILD)/cmake -j $(JOBS) --target workingload

$(TOOL): tool

# one char process fills one worker pool with the decks of all the cells it is given
CHAR = $(LAUNCH) $(TOOL) char $(foreach cell,$(1),--cell $(cell)) --corner $(CORNER) -j $(JOBS) --out-dir $(LIBDIR)

# per-cell Liberty of a single cell
$(LIBDIR)/%.lib: FORCE | tool
	$(LAUNCH) $(TOOL) char --cell $* --corner $(CORNER) -j $(JOBS) --out $@

$(LIBDIR)/workingload_%_$(CORNER).lib: FORCE | tool
	$(TOOL) merge --name workingload_$*_$(CORNER) --out $@ $(foreach cell,$(call WRITTEN,$(call CELLS,$*)),$(LIBDIR)/$(cell).lib)

IN_FLAVOURS = $(foreach flavour,$(FLAVOURS),$(foreach base,$(1),$(base)_ASAP7_75t_$(flavour)))
LIBRARY_RUN = $(call IN_FLAVOURS,$(LIBRARY_CELLS))
CHECKED_RUN = $(call IN_FLAVOURS,$(CHECKED_CELLS))

# A cell whose model misses stands in signoff/pending as workingload:liberty:CELL/CORNER/present,
# and no library holds it. The list is read from the committed rows, never from the run.
LEFT_OUT := $(shell sed -n 's|^workingload:liberty:\([A-Za-z0-9_]*\)/$(CORNER)/present[[:space:]].*|\1|p' signoff/pending)
WRITTEN = $(filter-out $(LEFT_OUT),$(1))

# One char process takes every library cell of every flavour, so that the long MAJx2 decks
# share one pool with the rest. FAx1 runs apart in `make fax1`, because no library holds it.
# The char line stays apart from the $(MAKE) line, because make runs a line that holds
# $(MAKE) even under -n.
# Every cell runs, the left-out ones too, so that a listed cell that now passes is found.
# The run then fails on a cell that failed unlisted or passed listed. The tables of a cell
# left out by refinement go to $(LIBDIR)/left_out/, which no check, merge or release reads.
lib: tool
	rm -f $(foreach cell,$(LIBRARY_RUN),$(LIBDIR)/$(cell).lib $(LIBDIR)/$(cell).json $(LIBDIR)/left_out/$(cell).lib)
	$(call CHAR,$(LIBRARY_RUN)) || true
	tools/check-left-out $(LIBDIR) signoff/pending $(CORNER) $(LIBRARY_RUN)
	$(foreach flavour,$(FLAVOURS),$(MAKE) --no-print-directory $(LIBDIR)/workingload_$(flavour)_$(CORNER).lib &&) true

# FAx1 of every flavour in one char process, checked like the cells of lib
fax1: tool
	rm -f $(foreach cell,$(CHECKED_RUN),$(LIBDIR)/$(cell).lib $(LIBDIR)/$(cell).json $(LIBDIR)/left_out/$(cell).lib)
	$(call CHAR,$(CHECKED_RUN)) || true
	tools/check-left-out $(LIBDIR) signoff/pending $(CORNER) $(CHECKED_RUN)

# FAx1's held-out case with unequal CON and SN loads, measured alone, since no library holds
# FAx1 (plan:cell:FAx1). Its decks take the sparse solver, because KLU stops on them, and one of
# them ran a single transient for over 16 minutes (plan:validate:operating_point).
fax1-validate: tool
	mkdir -p $(VALIDATE_DIR)
	$(STAGE) fax1-validate -- $(TOOL) validate --stages $(HELD_OUT)/fax1.stages --solver sparse --corner $(CORNER) -j $(JOBS) --json $(VALIDATE_DIR)/fax1.json

release-lib:
	mkdir -p $(RELEASE)
	cp $(foreach cell,$(call WRITTEN,$(LIBRARY_RUN) $(CHECKED_RUN)),$(LIBDIR)/$(cell).lib) $(foreach flavour,$(FLAVOURS),$(LIBDIR)/workingload_$(flavour)_$(CORNER).lib) $(RELEASE)/

unit: tool
	$(STAGE) unit -- sh -c 'cmake --build $(BUILD)/cmake -j $(JOBS) --target unit_tests && ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)'

sample: tool
	$(STAGE) sample -- $(call CHAR,$(SAMPLE))

# maps the design with the committed library of each flavour, and carries on past a failed one
map:
	$(STAGE) map -- sh -c 'status=0; $(foreach flavour,$(FLAVOURS),synth/map $(RELEASE)/workingload_$(flavour)_$(CORNER).lib $(MAPDIR)/adder_parity_majority_$(flavour)_$(CORNER).v || status=1;) exit $$status'

signoff:
	$(STAGE) signoff -- signoff run signoff/workingload.toml

# the pi model of every net in tests/cases/nets against OpenSTA, by position
dcalc: tool
	$(STAGE) dcalc -- sh -c 'tools/dcalc-compare --liberty $(RELEASE)/workingload_R_$(CORNER).lib && tools/shielding-trend --jobs $(JOBS)'

# the transistor-level runs of a fixed sample of the RC nets, not yet part of check
# the transistor-level runs of the sample next to both driver models at the same stages
validate-sample: tool
	$(STAGE) validate-sample -- sh -c '$(TOOL) validate --stages tests/cases/validate_sample.stages --corner $(CORNER) -j $(JOBS) --json $(BUILD)/validate_sample.json && $(TOOL) dcalc --stages tests/cases/validate_sample.stages --liberty $(RELEASE)/workingload_R_$(CORNER).lib --model current --model ramp --corner $(CORNER) -j $(JOBS) --json $(BUILD)/dcalc_sample.json'

# the held-out set against ngspice with the gate, and the whole comparison with OpenSTA
HELD_OUT := tests/cases/held_out
HELD_OUT_LIBS = $(foreach flavour,$(FLAVOURS),$(RELEASE)/workingload_$(flavour)_$(CORNER).lib)
VALIDATE_DIR := $(BUILD)/held_out

# Only this target runs validate's fixed-capacitor tree and pi model beside the reference,
# because they add four transients to each reference transient and CI has no time for them.
validate: tool
	mkdir -p $(VALIDATE_DIR)
	$(STAGE) validate -- sh -c '$(TOOL) validate --stages $(HELD_OUT)/held_out.stages $(foreach lib,$(HELD_OUT_LIBS),--held-out $(lib)) --reduction $(foreach lib,$(HELD_OUT_LIBS),--liberty $(lib)) --corner $(CORNER) -j $(JOBS) --json $(VALIDATE_DIR)/validate.json && $(TOOL) dcalc --stages $(HELD_OUT)/held_out.stages $(foreach lib,$(HELD_OUT_LIBS),--liberty $(lib)) --model current --model ramp --held-out --skip-unfit --corner $(CORNER) -j $(JOBS) --json $(VALIDATE_DIR)/dcalc.json && { tools/held-out-gate --dcalc $(VALIDATE_DIR)/dcalc.json --validate $(VALIDATE_DIR)/validate.json; status=$$?; tools/opensta-compare --held-out-dcalc $(VALIDATE_DIR)/dcalc.json --jobs $(JOBS) || status=1; exit $$status; }'

# validate, dcalc with its default model and the held-out gate on a stages file ($(1)), into
# $(VALIDATE_DIR)/$(2)_validate.json and $(2)_dcalc.json
HELD_OUT_SAMPLE_RUN = $(TOOL) validate --stages $(1) $(foreach lib,$(HELD_OUT_LIBS),--held-out $(lib)) --corner $(CORNER) -j $(JOBS) --json $(VALIDATE_DIR)/$(2)_validate.json && $(TOOL) dcalc --stages $(1) $(foreach lib,$(HELD_OUT_LIBS),--liberty $(lib)) --held-out --skip-unfit --corner $(CORNER) -j $(JOBS) --json $(VALIDATE_DIR)/$(2)_dcalc.json && tools/held-out-gate --sample --dcalc $(VALIDATE_DIR)/$(2)_dcalc.json --validate $(VALIDATE_DIR)/$(2)_validate.json

# the CI sample of the held-out set with the gate
held-out-sample: tool
	mkdir -p $(VALIDATE_DIR)
	$(STAGE) held-out-sample -- sh -c '$(call HELD_OUT_SAMPLE_RUN,$(HELD_OUT)/sample.stages,sample)'

# The cases of the CI sample that the ramp fault runs (tests/cases/held_out/ramp_fault.stages).
# This target takes the tool as it is built and builds nothing, because signoff's faults check
# runs it in a copy of the project whose build only the fault's build step may make.
ramp-fault-cases:
	mkdir -p $(VALIDATE_DIR)
	$(STAGE) ramp-fault-cases -- sh -c '$(call HELD_OUT_SAMPLE_RUN,$(HELD_OUT)/ramp_fault.stages,ramp_fault)'

pending:
	$(STAGE) pending -- tools/check-pending signoff/pending

# dcalc's current model against OpenSTA report_dcalc on the development nets in every flavour and
# on the CI sample of the held-out set, whose dcalc JSON held-out-sample writes, against the
# opensta: rows of the pending list
opensta: tool held-out-sample
	$(STAGE) opensta -- sh -c 'tools/opensta-compare --set nets --jobs $(JOBS) && tools/opensta-compare --set held_out --held-out $(HELD_OUT)/sample.stages --held-out-dcalc $(VALIDATE_DIR)/sample_dcalc.json --jobs $(JOBS)'

check: unit sample map dcalc validate-sample held-out-sample opensta signoff pending

# refreshes the locked copies on a developer's machine; CI never runs it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)

FORCE:
