# KASRO
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/kasro.toml

.PHONY: test unit signoff loop ring model track logic flow divider refiq envdet spur model-sweep crossings wires tb-%

# pytest, then the whole sign-off run, then the open items
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- open items (signoff/pending)"; cat signoff/pending; exit $$status

# the closed loop on transistors at one corner, printing lock and power
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

track:
	signoff sim $(CONFIG) track --corner $(CORNER)

# the RTL's lint, synthesis, reset test and cocotb cases around the plant
logic:
	signoff sim $(CONFIG) logic

# the logic through the stock OpenROAD flow to a routed layout, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# the divider's I/Q error and retimer margin at one corner
divider:
	$(PYTHON) -m kasro.bench divider --corner $(CORNER)

# refiq's duty and I/Q errors over mismatch seeds at one corner
refiq:
	$(PYTHON) -m kasro.bench refiq --corner $(CORNER)

# the envelope detector's rejection of the fundamental, its gain and supply current at one corner
envdet:
	$(PYTHON) -m kasro.bench envdet --corner $(CORNER)

# outside CI: the tt transistor loop at 5, 10 and 20 degree steps each way, recorded in doc/model_sweep.rst
model-sweep:
	$(PYTHON) -m kasro.sweep --corner tt

# a block's own short bench, for example make tb-ring
tb-%:
	$(PYTHON) -m kasro.bench tb_$* --corner $(CORNER)

# the reference spur over the trim codes and the mismatch seeds, at one corner
spur:
	$(PYTHON) -m kasro.bench spur --corner $(CORNER)

# outside CI: each block's shortest bench at the range crossings, recorded in doc/crossings.rst
CORES ?= 1,2
crossings:
	$(PYTHON) -m kasro.crossings run --cores $(CORES)
	$(PYTHON) -m kasro.crossings doc

# outside CI: the sign-off benches with 0.15 and 0.3 fF on every local net, recorded in doc/wires.rst.
# WIRES_BENCH=track WIRES_CORNER=tt runs one bench at one corner and writes build/wires/wires.rst instead.
# signoff's verdict is left aside here, since the open items fail it; a run that leaves no table still fails.
WIRES_CPUS ?= 1,2
WIRES_BENCH ?=
WIRES_CORNER ?= tt
WIRES := signoff/wires.toml
wires:
	@rev=$$(git describe --always --dirty --abbrev=7); \
	for wires in single doubled; do \
	  rm -rf build/wires/$$wires; \
	  if [ -n "$(WIRES_BENCH)" ]; then \
	    taskset -c $(WIRES_CPUS) signoff sim $(WIRES) $(WIRES_BENCH) --corner $(WIRES_CORNER) -D wires=$$wires --out build/wires/$$wires; \
	  else \
	    taskset -c $(WIRES_CPUS) signoff run $(WIRES) --only spec -D wires=$$wires -j $$(echo $(WIRES_CPUS) | tr ',' '\n' | wc -l) --out build/wires/$$wires; \
	  fi; \
	done; \
	if [ -n "$(WIRES_BENCH)" ]; then \
	  $(PYTHON) -m kasro.wires build/wires/single build/wires/doubled --bench $(WIRES_BENCH) --corner $(WIRES_CORNER) \
	    --revision $$rev --command "make wires WIRES_BENCH=$(WIRES_BENCH) WIRES_CORNER=$(WIRES_CORNER)" --out build/wires/wires.rst; \
	else \
	  $(PYTHON) -m kasro.wires build/wires/single build/wires/doubled --revision $$rev; \
	fi
