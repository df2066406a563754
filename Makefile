IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
SIGNOFF ?= signoff
IVFLAGS := -g2012 -Wall -Wno-timescale
CONFIG := signoff/varbic.toml
JOBS ?= 8
export TMPDIR ?= /tmp

TOOLS := $(IVERILOG) $(VVP) $(NGSPICE) $(PYTHON) $(SIGNOFF)

.PHONY: all check-env cosim sim flow test test-own test-logic test-decks signoff release headroom offset200 offset200-csv gain40 pair40 iq200 iq200-csv iq200-recheck iq-attempts iq-attempts-records model-typical model-records pair-model-records pair-model-typical characteristics plots plots-pair layout layout-png \
  crossed-copy crossed crossed-offset clean

all: cosim

# ENVIRONMENT
check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must hold sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "error: no sky130A models under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON) has no klayout module for the layout" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME must hold the OpenROAD flow scripts for the control logic" >&2; exit 1; }

# LOGIC FOR D_COSIM
cosim: build/cosim/control_cosim.vvp build/cosim/control_iq_cosim.vvp

build/cosim/control_cosim.vvp: rtl/control_cosim.sv rtl/control.sv | check-env
	mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s control_cosim -o $@ $^

build/cosim/control_iq_cosim.vvp: rtl/control_iq_cosim.sv rtl/control_iq.sv rtl/control.sv | check-env
	mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s control_iq_cosim -o $@ $^

# ROUTED LOGIC
flow: | check-env
	flow/run.sh build/flow
	flow/run.sh build/flow_iq control_iq

# LAYOUT OF THE FIRST STAGE
layout: build/gds/pga1.gds

build/gds/pga1.gds: layout/pga1.py | check-env
	mkdir -p $(@D)
	$(PYTHON) layout/pga1.py $@

layout-png: build/gds/pga1.gds layout/plot.py
	$(PYTHON) layout/plot.py $< doc/pga1_layout.png

# WHOLE CHAIN AT TYPICAL
sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt | tee build/sim.log
	@grep -q "trim_cycles=" build/sim.log

# PROJECT TESTS
test-own: test-logic test-decks
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-logic: | check-env
	IVERILOG=$(IVERILOG) VVP=$(VVP) $(PYTHON) benches/logic.py --check build/tests/logic
	IVERILOG=$(IVERILOG) VVP=$(VVP) $(PYTHON) benches/logic.py --pair --check build/tests/logic_iq

test-decks: cosim
	$(PYTHON) tests/decks.py

# SIGN-OFF
# every configuration in signoff/, the included limits aside. They run side by
# side, each on its share of CI's 8 cores (-j). The shares add up to more than 8
# (13 runs at most), so that no core idles while one configuration is in its
# short runs of planted faults or pga1 ends: with -j 6 for the pair and 4 for the
# channel, both fault stages and the channel's last runs left three to six cores
# idle for about five minutes. The time-outs stay clear at 1.6 runs a core: the
# whole pair in d_cosim took 5.8 of its 15 minutes a corner beside eight other
# runs. A whole-pair mismatch run holds about 2 GB and the whole channel in
# d_cosim 0.9 GB, so twelve runs stay within the 24 GB. Each log is printed
# whole once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS_pair ?= 6
SIGNOFF_JOBS_varbic ?= 6
SIGNOFF_JOBS_pga1 ?= 1
# config:jobs for each configuration; one without a share stops make before any starts
SHARES = $(foreach config,$(CONFIGS),$(config):$(or $(SIGNOFF_JOBS_$(basename $(notdir $(config)))),$(error no share of the cores for $(config))))

# signoff run on every configuration side by side, each on its share of the cores:
# the runs of configuration NAME in $(1)/NAME, its log in $(1)/NAME.log and its
# exit status in $(1)/NAME.status; $(2) adds to each command line.
define signoff_each
	@mkdir -p $(1)
	@for share in $(SHARES); do \
	  config=$${share%:*}; jobs=$${share##*:}; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config $(2) -j $$jobs --out $(1)/$$name > $(1)/$$name.log 2>&1; \
	    echo $$? > $(1)/$$name.status ) & \
	done; wait
endef

signoff: cosim layout
	$(call signoff_each,build/signoff)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "--- signoff run $$config"; \
	  cat build/signoff/$$name.log; \
	  [ "$$(cat build/signoff/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# The project's own tests run beside the sign-off, and their log follows its logs.
test: cosim layout
	@mkdir -p build/logs
	@( $(MAKE) --no-print-directory test-own > build/logs/test-own.log 2>&1; echo $$? > build/logs/test-own.status ) & \
	  $(MAKE) --no-print-directory signoff; status=$$?; wait; \
	  echo "--- make test-own"; cat build/logs/test-own.log; \
	  [ "$$(cat build/logs/test-own.status)" = 0 ] || status=1; \
	  exit $$status

# RELEASE
# signoff run --release on every configuration, on the same shares of the cores,
# each log's verdict lines kept in runs/release_NAME.txt, failures too.
VERDICT_LINES := -E '^(PASS|FAIL|ERROR|OPEN|N/A|SIGNOFF) |^ +(error|fail) '

release: cosim layout
	@mkdir -p runs
	$(call signoff_each,build/release,--release)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { echo "Generated by make release on commit $$(git rev-parse --short HEAD): signoff run $$config --release, verdict lines"; \
	    grep $(VERDICT_LINES) build/release/$$name.log; } > runs/release_$$name.txt; \
	  cat runs/release_$$name.txt; \
	  [ "$$(cat build/release/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# RECORDED RUNS
# Both write what signoff sim printed to runs/, failures too, for committing.
headroom: cosim layout
	mkdir -p runs
	echo "Generated by make headroom: signoff sim $(CONFIG) headroom --corner ss_cold --schematic" > runs/headroom.txt
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --schematic --out build/headroom 2>&1 | tee -a runs/headroom.txt
	echo "Every figure of the run, Vds - Vdsat in mV:" >> runs/headroom.txt
	grep -E '^(vod|margin)' build/headroom/spec/headroom/ss_cold/run.log >> runs/headroom.txt

OFFSET200_CORNERS ?= ss_cold ss_hot

offset200: cosim layout
	mkdir -p runs
	for corner in $(OFFSET200_CORNERS); do \
	  echo "Generated by make offset200: signoff sim $(CONFIG) offset --corner $$corner --samples 200" \
	    > runs/offset200_$$corner.txt; \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 200 -j $(JOBS) --out build/offset200_$$corner 2>&1 \
	    | tee -a runs/offset200_$$corner.txt; \
	done
	$(MAKE) offset200-csv

# per-sample figures of those runs, for the model's draws and the datasheet
offset200-csv:
	for corner in $(OFFSET200_CORNERS); do \
	  { echo "# Generated by make offset200-csv from build/offset200_$$corner, the run of runs/offset200_$$corner.txt"; \
	    $(PYTHON) benches/samples.py build/offset200_$$corner offset $$corner \
	      pretrim_mv code step_25c_mv offset_mv offset_src1k6_mv offset_src2k4_mv linear within at_rail; } > runs/offset200_$$corner.csv.new \
	  && mv runs/offset200_$$corner.csv.new runs/offset200_$$corner.csv || exit 1; \
	done

# GAIN STEPS UNDER MISMATCH
# The gain bench has no row with samples, so a copy of the configuration with a
# reported row of 40 samples makes signoff draw them; per-sample figures go to CSV.
GAIN40_CORNERS ?= tt ss_hot ff_hot
GAIN40_FIGURES := step1_db step2_db step3_db step4_db step5_db step_error_db gain_g0 gain_g5

gain40: cosim layout
	mkdir -p build/gain40 runs
	{ cat $(CONFIG); printf '%s\n' '[[spec]]' 'name = "gain_step_samples"' 'figure = "gain.step_error_db"' \
	    'statistic = "sigma"' 'samples = 40' 'unit = "dB"' 'stretch = true' \
	    'about = "Spread of the worst gain step under mismatch, reported only"'; } > build/gain40/varbic.toml
	echo "Generated by make gain40: signoff sim $(CONFIG) gain --corner $$(echo $(GAIN40_CORNERS) | tr ' ' ,) --samples 40, on a copy with a reported row of 40 samples" > runs/gain40.txt
	$(SIGNOFF) sim build/gain40/varbic.toml gain --corner $$(echo $(GAIN40_CORNERS) | tr ' ' ,) --samples 40 -j $(JOBS) \
	  --out build/gain40/run 2>&1 | tee -a runs/gain40.txt
	for corner in $(GAIN40_CORNERS); do \
	  { echo "# Generated by make gain40 from build/gain40/run, the run of runs/gain40.txt"; \
	    $(PYTHON) benches/samples.py build/gain40/run gain $$corner $(GAIN40_FIGURES); } > runs/gain40_$$corner.csv.new \
	  && mv runs/gain40_$$corner.csv.new runs/gain40_$$corner.csv || exit 1; \
	done

# PAIR MATCHING AND OFFSET, 40 SAMPLES
# CI runs fewer samples of these two benches (signoff/pair.toml); the full 40 at
# both slow corners are recorded here, failures too, with per-sample figures.
PAIR40_CORNERS ?= ss_cold ss_hot
IQ40_FIGURES := gain_db phase_deg pretrim_gain_db pretrim_phase_deg image_rejection_db in_range within_gain within_phase \
  gain_code_g0 gain_code_g5 phase_code_g0 phase_code_g5
POFF40_FIGURES := pretrim_mv code_c0 code_c63 offset_mv_c0 offset_mv_c63 linear within failed_ops

pair40: cosim layout
	mkdir -p runs
	for bench in iq pair_offset; do \
	  echo "Generated by make pair40: signoff sim signoff/pair.toml $$bench --corner $$(echo $(PAIR40_CORNERS) | tr ' ' ,) --samples 40" \
	    > runs/$${bench}40.txt; \
	  $(SIGNOFF) sim signoff/pair.toml $$bench --corner $$(echo $(PAIR40_CORNERS) | tr ' ' ,) --samples 40 -j $(JOBS) \
	    --out build/pair40/$$bench 2>&1 | tee -a runs/$${bench}40.txt; \
	done
	for corner in $(PAIR40_CORNERS); do \
	  { echo "# Generated by make pair40 from build/pair40/iq, the run of runs/iq40.txt"; \
	    $(PYTHON) benches/samples.py build/pair40/iq iq $$corner $(IQ40_FIGURES); } > runs/iq40_$$corner.csv.new \
	  && mv runs/iq40_$$corner.csv.new runs/iq40_$$corner.csv || exit 1; \
	  { echo "# Generated by make pair40 from build/pair40/pair_offset, the run of runs/pair_offset40.txt"; \
	    $(PYTHON) benches/samples.py build/pair40/pair_offset pair_offset $$corner $(POFF40_FIGURES); } > runs/pair_offset40_$$corner.csv.new \
	  && mv runs/pair_offset40_$$corner.csv.new runs/pair_offset40_$$corner.csv || exit 1; \
	done

# MATCHING, 200 SAMPLES
# The iq bench alone at both slow corners, for the datasheet's spread and the
# model's draws; about 2 minutes a sample, seven side by side. Each run of the whole pair holds
# about 2 GB, so it runs alone: beside a sign-off run on 24 GB, ngspice runs were
# killed for memory. IQ_SAMPLES sets a shorter record, and the files carry its
# count (runs/iqN.txt).
IQ200_CORNERS ?= ss_cold ss_hot
IQ_SAMPLES ?= 200
IQ_RECORD := iq$(IQ_SAMPLES)
IQ200_FIGURES := $(IQ40_FIGURES) $(foreach setting,1 2 3 4,gain_code_g$(setting) phase_code_g$(setting)) \
  $(foreach setting,0 1 2 3 4 5,pretrim_gain_g$(setting)_db pretrim_phase_g$(setting)_deg gain_g$(setting)_db phase_g$(setting)_deg)

iq200: cosim layout
	mkdir -p runs
	echo "Generated by make iq200: signoff sim signoff/pair.toml iq --corner $$(echo $(IQ200_CORNERS) | tr ' ' ,) --samples $(IQ_SAMPLES)" \
	  > runs/$(IQ_RECORD).txt
	$(SIGNOFF) sim signoff/pair.toml iq --corner $$(echo $(IQ200_CORNERS) | tr ' ' ,) --samples $(IQ_SAMPLES) -j $(JOBS) \
	  --out build/$(IQ_RECORD) 2>&1 | tee -a runs/$(IQ_RECORD).txt
	$(MAKE) iq200-csv

iq200-csv:
	for corner in $(IQ200_CORNERS); do \
	  { echo "# Generated by make iq200-csv from build/$(IQ_RECORD), the run of runs/$(IQ_RECORD).txt"; \
	    $(PYTHON) benches/samples.py build/$(IQ_RECORD) iq $$corner $(IQ200_FIGURES); } > runs/$(IQ_RECORD)_$$corner.csv.new \
	  && mv runs/$(IQ_RECORD)_$$corner.csv.new runs/$(IQ_RECORD)_$$corner.csv || exit 1; \
	done

# The samples of make iq200 that missed, and the first three that passed, again
# with the bench as it is now, which also reads each channel's own gain and
# output common mode with the codes held at the corner (held_*, beside trim_*
# of the run before trim); $(JOBS) at a time.
IQ_RECHECK_PASSING ?= 3
IQ_RECHECK_FIGURES := '^(gain_db|phase_deg|within_gain|within_phase|in_range|working|working_held|trim_gain_error_db|trim_ocm_mv|held_gain_error_db|held_ocm_mv) '

iq200-recheck:
	rm -rf build/$(IQ_RECORD)_recheck; mkdir -p build/$(IQ_RECORD)_recheck
	for corner in $(IQ200_CORNERS); do \
	  csv=runs/$(IQ_RECORD)_$$corner.csv; \
	  test -f $$csv || { echo "error: run make iq200 first" >&2; exit 1; }; \
	  awk -F, -v passing=$(IQ_RECHECK_PASSING) '/^#/ {next} !seen {for (i = 1; i <= NF; i++) column[$$i] = i; seen = 1; next} \
	    $$column["within_gain"] == 0 || $$column["within_phase"] == 0 {print $$1; next} passing-- > 0 {print $$1}' $$csv \
	    | sed "s/^/$${corner}_sample_/"; \
	done > build/$(IQ_RECORD)_recheck/samples.txt
	test -s build/$(IQ_RECORD)_recheck/samples.txt
	xargs -P $(JOBS) -I SAMPLE sh -c 'dir=$$(pwd)/build/$(IQ_RECORD)_recheck/SAMPLE; mkdir -p $$dir; \
	  cp build/$(IQ_RECORD)/spec/iq/SAMPLE/header.spice build/$(IQ_RECORD)/spec/iq/SAMPLE/cells.spice $$dir/ && \
	  SIGNOFF_DIR=$$dir SIGNOFF_HEADER=$$dir/header.spice SIGNOFF_NETLIST=$$dir/cells.spice \
	  $(PYTHON) benches/iq.py > $$dir/command.log 2>&1; echo $$? > $$dir/status' < build/$(IQ_RECORD)_recheck/samples.txt
	{ echo "Generated by make iq200-recheck from the samples of make iq200 (runs/$(IQ_RECORD).txt) that missed, and the first $(IQ_RECHECK_PASSING) that passed at each corner"; \
	  while read sample; do \
	    dir=build/$(IQ_RECORD)_recheck/$$sample; \
	    test "$$(cat $$dir/status)" = 0 || { echo "error: $$dir failed" >&2; exit 1; }; \
	    echo "--- $$sample"; grep -E $(IQ_RECHECK_FIGURES) $$dir/command.log; \
	  done < build/$(IQ_RECORD)_recheck/samples.txt; } > runs/$(IQ_RECORD)_recheck.txt.new
	mv runs/$(IQ_RECORD)_recheck.txt.new runs/$(IQ_RECORD)_recheck.txt

# The samples of make iq200 that missed most, again, each attempt in its own folder
# and all at once: judged at 25 C instead of the corner (at25c), with every
# decision on its own AC run of the pair (literal), and with pga2's feedback
# switches four times wider (wide).
IQ_ATTEMPT_SAMPLES ?= ss_cold_sample_141 ss_cold_sample_40 ss_hot_sample_132
IQ_ATTEMPTS := at25c literal wide
WIDE_SWITCHES := -e 's/^\(xe[0-9]s .*\) w=25 l=0.15 nf=5 ad=3.6 as=4.4 pd=31 ps=35/\1 w=100 l=0.15 nf=20 ad=14.4 as=17.6 pd=124 ps=140/' \
  -e 's/^\(xswf[pn] .*\) w=50 l=0.15 nf=5 ad=7.25 as=8.7 pd=56 ps=62/\1 w=200 l=0.15 nf=20 ad=29 as=34.8 pd=224 ps=248/'

iq-attempts:
	for sample in $(IQ_ATTEMPT_SAMPLES); do \
	  source=build/$(IQ_RECORD)/spec/iq/$$sample; \
	  test -f $$source/cells.spice || { echo "error: run make iq200 first" >&2; exit 1; }; \
	  for attempt in $(IQ_ATTEMPTS); do \
	    dir=$$(pwd)/build/iq_attempts/$$attempt/$$sample; rm -rf $$dir; mkdir -p $$dir; \
	    cp $$source/header.spice $$dir/; \
	    case $$attempt in \
	      wide) sed $(WIDE_SWITCHES) $$source/cells.spice > $$dir/cells.spice; \
	        test $$(grep -c 'nf=20' $$dir/cells.spice) = 9 || { echo "error: pga2's switches were not widened" >&2; exit 1; }; \
	        flag="";; \
	      literal) cp $$source/cells.spice $$dir/; flag=--literal;; \
	      at25c) cp $$source/cells.spice $$dir/; flag=--at-25c;; \
	    esac; \
	    ( SIGNOFF_DIR=$$dir SIGNOFF_HEADER=$$dir/header.spice SIGNOFF_NETLIST=$$dir/cells.spice \
	      $(PYTHON) benches/iq.py $$flag > $$dir/command.log 2>&1; echo $$? > $$dir/status ) & \
	  done; \
	done; wait
	$(MAKE) iq-attempts-records

# one record for each attempt, from the folders that make iq-attempts leaves
iq-attempts-records:
	for attempt in $(IQ_ATTEMPTS); do \
	  record=runs/iq_attempt_$$attempt.txt; \
	  echo "Generated by make iq-attempts, attempt $$attempt, from the runs of make iq200 (runs/$(IQ_RECORD).txt)" > $$record.new; \
	  for sample in $(IQ_ATTEMPT_SAMPLES); do \
	    dir=build/iq_attempts/$$attempt/$$sample; \
	    test "$$(cat $$dir/status)" = 0 || { echo "error: $$dir failed" >&2; exit 1; }; \
	    { echo "--- $$sample, $$attempt"; grep -E '^(gain_code_g|phase_code_g|computed_|gain_g|phase_g|gain_db|phase_deg|within_)' $$dir/command.log; } \
	      >> $$record.new; \
	  done; \
	  mv $$record.new $$record; \
	done

# MODEL
# the trim over the input range and the trimmed offset over 1,000 draws, in the model,
# with the noise bench's output noise at each decision
model-records: cosim layout
	$(SIGNOFF) sim $(CONFIG) model noise --corner tt,ss_cold,ss_hot -j 3 --out build/model_records 2>&1 \
	  | tee build/model_records.log
	$(PYTHON) model/records.py build/model_records runs
	$(MAKE) model-typical

# model/typical.txt holds the block runs' parameters at tt for the logic bench
model-typical:
	test -f build/model_records/spec/model/tt/parameters.txt || { echo "error: run make model-records first" >&2; exit 1; }
	{ echo "# Generated by make model-typical from the tt run of make model-records"; \
	  cat build/model_records/spec/model/tt/parameters.txt; } > model/typical.txt

# PAIR MODEL
# The pair model's trims over 1,000 draws from the spread of make iq200, with the
# block runs' parameters at three corners; model/typical_pair.txt, the tt run's
# parameters, serves the pair's logic bench.
PAIR_MODEL_CORNERS := tt,ss_cold,ss_hot

pair-model-records: cosim layout
	$(SIGNOFF) sim signoff/pair.toml pair_model_trims --corner $(PAIR_MODEL_CORNERS) -j 3 --out build/pair_model_records \
	  > build/pair_model_records.log 2>&1 || { cat build/pair_model_records.log; exit 1; }
	cat build/pair_model_records.log
	$(PYTHON) model/pair_records.py build/pair_model_records runs/$(IQ_RECORD)_ss_cold.csv runs
	$(MAKE) pair-model-typical

pair-model-typical:
	test -f build/pair_model_records/spec/pair_model_trims/tt/parameters_i.txt \
	  || { echo "error: run make pair-model-records first" >&2; exit 1; }
	{ echo "# Generated by make pair-model-typical from the tt run of make pair-model-records"; \
	  cat build/pair_model_records/spec/pair_model_trims/tt/parameters_i.txt; } > model/typical_pair.txt

# CROSSED CORNERS
# A copy of the project with the corners of benches/crossed_corners.toml added,
# so that the locked corners stay as they are; results go to runs/, failures too.
CROSSED ?= sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_low,ss_cold_res_low,ss_hot_res_low
CROSSED_BENCHES ?= gain bandwidth cmfb_loop pga1_loop pga2_loop thd quantizer chain
CROSSED_OFFSET ?= fs_cold,ss_hot_res_low

crossed-copy: cosim layout
	rm -rf build/crossed
	mkdir -p build/crossed/build
	rsync -a --exclude /build --exclude /.git ./ build/crossed/
	cp -r build/cosim build/gds build/crossed/build/
	cat benches/crossed_corners.toml >> build/crossed/signoff/varbic.toml

crossed: crossed-copy
	echo "Generated by make crossed: signoff sim $(CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED), on a copy with benches/crossed_corners.toml" > runs/crossed_corners.txt
	cd build/crossed && $(SIGNOFF) sim $(CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED) -j $(JOBS) --out build/sim 2>&1 \
	  | tee -a ../../runs/crossed_corners.txt

crossed-offset: crossed-copy
	echo "Generated by make crossed-offset: signoff sim $(CONFIG) offset --corner $(CROSSED_OFFSET) --samples 40, on a copy with benches/crossed_corners.toml" > runs/crossed_offset.txt
	cd build/crossed && $(SIGNOFF) sim $(CONFIG) offset --corner $(CROSSED_OFFSET) --samples 40 -j $(JOBS) --out build/offset 2>&1 \
	  | tee -a ../../runs/crossed_offset.txt

# DATASHEET TABLE
# the electrical characteristics at each corner, from the spec values of a
# signoff run; RUN names that run in the generated file
VALUES ?= build/signoff/varbic/spec/values.csv
RUN ?= make signoff of commit $(shell git rev-parse --short HEAD)

PAIR_VALUES ?= build/signoff/pair/spec/values.csv

characteristics:
	$(PYTHON) doc/characteristics.py $(VALUES) "$(RUN)" > doc/characteristics.rst.new
	mv doc/characteristics.rst.new doc/characteristics.rst
	$(PYTHON) doc/characteristics.py --pair $(PAIR_VALUES) "$(RUN)" > doc/characteristics_pair.rst.new
	mv doc/characteristics_pair.rst.new doc/characteristics_pair.rst

# DATASHEET CURVES
# matplotlib is installed from the package registry into a virtual environment,
# which keeps the system's numpy. The offset curves read the runs of make offset200.
VENV ?= build/venv
PLOT_RUNS ?= build/plots
OFFSET200_DIRS ?= $(foreach corner,$(OFFSET200_CORNERS),build/offset200_$(corner))

$(VENV)/installed:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install matplotlib
	touch $@

plots: cosim layout $(VENV)/installed
	@for dir in $(OFFSET200_DIRS); do test -f $$dir/spec/values.csv \
	  || { echo "error: $$dir holds no offset run; run make offset200 first" >&2; exit 1; }; done
	$(SIGNOFF) sim $(CONFIG) response chain --corner tt -j $(JOBS) --out $(PLOT_RUNS)/tt
	$(SIGNOFF) sim $(CONFIG) gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) --out $(PLOT_RUNS)/gain
	$(VENV)/bin/python doc/plots.py --response $(PLOT_RUNS)/tt --chain $(PLOT_RUNS)/tt \
	  --gain $(PLOT_RUNS)/gain --offset $(OFFSET200_DIRS)

# the pair's matching curves and their summary, from the samples of make iq200
plots-pair: $(VENV)/installed
	$(VENV)/bin/python doc/plots.py --iq build/$(IQ_RECORD) --iq-corners $(IQ200_CORNERS) > build/$(IQ_RECORD)_summary.txt
	{ echo "Generated by make plots-pair from build/$(IQ_RECORD), the run of runs/$(IQ_RECORD).txt"; \
	  cat build/$(IQ_RECORD)_summary.txt; } > runs/$(IQ_RECORD)_summary.txt

clean:
	rm -rf build spec
