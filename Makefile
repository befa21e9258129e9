# nentsd: sign-off and the typical temperature sweep
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: sweep test unit layout signoff sim blocks crossings clean model-records plots

sweep: layout
	signoff sim signoff/nentsd.toml derate --corner typical
	signoff sim signoff/nentsd.toml otp --corner typical --samples 0
	$(PYTHON) scripts/curve.py build/signoff/nentsd.sim.derate/spec/derate

test: unit layout logic signoff

# the drawn core: build/gds/{ptat,clamp_amp,otp_cmp}.gds
DRAWN := ptat clamp_amp otp_cmp
layout:
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# the trim logic compiled for the benches' d_cosim: build/logic/nentsd_trim.vvp
.PHONY: logic
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/nentsd_trim.vvp rtl/nentsd_trim.sv

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=sink CORNER=typical
sim: layout logic
	signoff sim signoff/nentsd.toml $(BENCH) --corner $(or $(CORNER),typical)

# long records from the last sign-off run (outside CI): the model's trip and release on a 0.1 C
# grid with each corner's fit, and the datasheet's plots; results recorded in doc/datasheet.md
model-records:
	python3 benches/model.py records build/signoff/nentsd/spec/model/typical \
	  build/signoff/nentsd/spec/model/slow build/signoff/nentsd/spec/model/fast

plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/nentsd/spec \
	  'build/signoff/datasheet.{corner}.{bench}/spec' '$(or $(RUN),build/signoff/nentsd)'

# the trim logic through the kit's stock OpenROAD flow: make flow [WORK=build/flow]
.PHONY: flow
flow:
	sh flow/run.sh $(or $(WORK),build/flow)

# each block alone with its own short bench, its next stage as its load
blocks:
	for block in ptat otp_cmp derate err_amp mirror supervisor uvlo sink; do \
	  signoff sim benches/blocks/blocks.toml blk_$$block --corner $(or $(CORNER),typical) || exit 1; \
	done

# each block's shortest bench once at the crossings of the specification's ranges (outside CI);
# figures go to build/crossings/, recorded in doc/crossings.md
CROSSINGS := ss_cold_rlow ff_hot_lowvdd_rhigh ss_hot_led1v0 ff_cold_led3v6 ff_hot_hivdd_rhigh
crossings:
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  for block in ptat clamp otp_cmp derate err_amp mirror supervisor uvlo sink; do \
	    echo "== blk_$$block at $$corner"; \
	    signoff sim benches/blocks/crossings.toml blk_$$block --corner $$corner \
	      > build/crossings/$$block.$$corner.log 2>&1 || status=1; \
	    grep -v '^Not a sign-off' build/crossings/$$block.$$corner.log; \
	  done; \
	done; exit $$status

clean:
	rm -rf build

# the datasheet benches at the three corners in both ranges, the fast one at 27 C (its own 150 C is
# past the trip) (outside CI): LED pin voltage, LED pin steps, supply ripple and power-up order;
# runs in build/signoff/datasheet.CORNER.BENCH, logs in build/datasheet/
DATASHEET := ledv ledstep ripple powerup
# the trimmed trip at three supplies and the trim DAC's reach, which no row reads (outside CI);
# runs in build/signoff/datasheet.CORNER.trim_records, recorded in doc/datasheet.md
.PHONY: trim-records
trim-records: layout
	for corner in typical slow fast; do \
	  signoff sim benches/datasheet/datasheet.toml trim_records --corner $$corner --samples 0 \
	    --out build/signoff/datasheet.$$corner.trim_records || exit 1; \
	done

# netgen LVS of the flat sink as it was before the split against mirror, supervisor and sink
.PHONY: split-lvs
split-lvs:
	sh scripts/split_lvs.sh

.PHONY: datasheet-runs datasheet-table
datasheet-runs: layout
	@mkdir -p build/datasheet
	@status=0; for corner in typical slow fast; do \
	  at="--at range_hi=0,1"; [ $$corner = fast ] && at="$$at --at temp=27"; \
	  for bench in $(DATASHEET); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/datasheet/datasheet.toml $$bench --corner $$corner $$at -j 2 \
	      --out build/signoff/datasheet.$$corner.$$bench > build/datasheet/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -v '^Not a sign-off' build/datasheet/$$bench.$$corner.log; \
	  done; \
	done; exit $$status

# the datasheet's characteristics table from the last sign-off run and datasheet-runs
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py build/signoff/nentsd/spec \
	  'build/signoff/datasheet.{corner}.{bench}/spec' '$(or $(RUN),build/signoff/nentsd)'
