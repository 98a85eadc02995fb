PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/jasfab.toml
CORNER ?= tt

.PHONY: setup test pytest signoff loop ring mmd outbuf sspd spur offset fll taps model logic flow flow-plot logic-tables sizing sizes front-check plots model-plots trim-fit wire-loads datasheet acquire clean

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

setup: $(PY)

# main job: the whole transistor loop at one corner
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ring mmd outbuf sspd spur offset fll taps model: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ACQUIRE of the whole top on transistors from the vmid preset at N = 10, on both sides of the
# zone at every corner: six runs side by side, each about 2.5 CPU hours, into build/acquire
ACQUIRE_RUNS := build/acquire
acquire: setup
	mkdir -p $(ACQUIRE_RUNS)
	pids=; for corner in tt ss_hot ff_cold; do for side in dn up; do \
	  ACQUIRE_SIDES=$$side $(SIGNOFF) sim $(CONFIG) acquire --corner $$corner -j 1 \
	    --out $(ACQUIRE_RUNS)/$$corner-$$side > $(ACQUIRE_RUNS)/$$corner-$$side.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -H "quiet_cycles\|handover" $(ACQUIRE_RUNS)/*.log; exit $$status

# the logic through the stock OpenROAD flow, and a picture of the routed block
FLOW_RUN := build/signoff/jasfab.sim.flow/spec/flow/tt/orfs
FLOW_GDS := $(FLOW_RUN)/results/asap7/jasfab_ctrl/base/6_final.gds

flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

$(FLOW_GDS):
	$(MAKE) flow

flow-plot: setup $(FLOW_GDS)
	$(PY) benches/plot_flow.py $(FLOW_GDS) --output doc/flow_routed.png \
	  --run "signoff sim signoff/jasfab.toml flow at $$(cat $(FLOW_RUN)/source.txt)"

# the logic bench's tables, from the ring tables that make plots copies into doc/
logic-tables: setup
	for corner in tt ss_hot ff_cold; do \
	  $(PY) benches/logic/tables.py $$corner doc/ring_tuning_$$corner.csv \
	    --run "signoff sim signoff/jasfab.toml ring --corner $$corner, copied by make plots" || exit 1; \
	done

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

sizing: setup
	$(PY) sizing/generate.py

sizes: setup
	$(PY) sizing/sizes.py

# detector front end driven from the transistor ring, at CORNER (commas for several); the kit cells come
# from the netlists of an earlier signoff run, such as make sspd
front-check: setup
	$(PY) sizing/front/check.py --corner $(CORNER)

# tuning tables and curves at every corner, lock transient at tt, from fresh bench runs
LOOP_RUN := build/signoff/jasfab.sim.loop/spec/loop/tt

plots: setup
	RING_FULL_TABLE=1 $(SIGNOFF) sim -j 1 $(CONFIG) ring --corner tt,ss_hot,ff_cold
	for corner in tt ss_hot ff_cold; do \
	  cp build/signoff/jasfab.sim.ring/spec/ring/$$corner/ring_tuning.csv doc/ring_tuning_$$corner.csv; \
	  $(PY) benches/plot_ring.py doc/ring_tuning_$$corner.csv --output doc/ring_tuning_$$corner.png \
	    --run "signoff sim signoff/jasfab.toml ring --corner $$corner"; \
	done
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cp $(LOOP_RUN)/phase_error.csv doc/lock_transient_tt.csv
	rm -f doc/lock_transient_tt_model.csv; model=; \
	if [ -f $(LOOP_RUN)/model_response.csv ]; then \
	  cp $(LOOP_RUN)/model_response.csv doc/lock_transient_tt_model.csv; \
	  model="--model doc/lock_transient_tt_model.csv"; \
	else \
	  echo "$(LOOP_RUN) has no model_response.csv, so the lock transient is drawn without the model"; \
	fi; \
	$(PY) benches/plot_lock.py doc/lock_transient_tt.csv $$model \
	  --run "signoff sim signoff/jasfab.toml loop --corner tt" --output doc/lock_transient_tt.png

# model bench at every corner, its plots, and the trim defaults fitted over the corners
model-plots: setup
	$(SIGNOFF) sim $(CONFIG) model
	$(PY) benches/plot_model.py --run "signoff sim signoff/jasfab.toml model"

# trim defaults from the model runs' characterisations at tt, ss_hot and ff_cold, TRIM_RUNS being
# run folders or corner.json files
TRIM_RUNS ?= build/signoff/jasfab.sim.model
trim-fit: setup
	$(PY) benches/trim_fit.py $(TRIM_RUNS)

# block benches once at each crossing of the corners, outside CI, into doc/crossings.rst
.PHONY: crossings
crossings: setup
	$(PY) benches/crossings.py all

# wire-load table: BENCHES, WAYS, CORNERS narrow the runs, BASE=values.csv of a whole run stands for wscale 1
WIRE_ARGS = $(if $(BENCHES),--benches $(BENCHES)) $(if $(WAYS),--ways $(WAYS)) $(if $(CORNERS),--corners $(CORNERS)) \
  $(if $(BASE),--base $(BASE)) $(if $(BASE_COMMIT),--base-commit $(BASE_COMMIT)) $(if $(PARTIAL),--partial) \
  $(if $(TABLE_ONLY),--table-only)
wire-loads: setup
	$(PY) benches/wire_loads.py -j 2 $(WIRE_ARGS)

# rows table of the datasheet from one signoff run, VALUES being its spec/values.csv
datasheet: setup
	@test -n "$(RUN)" -a -n "$(VALUES)" || { echo "make datasheet needs RUN=\"...\" and VALUES=.../spec/values.csv"; exit 1; }
	$(PY) benches/datasheet.py $(VALUES) --run "$(RUN)" --own $(CONFIG)

clean:
	rm -rf build
