# KASRO
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/kasro.toml

.PHONY: test unit signoff loop ring model track logic flow divider refiq envdet spur model-sweep tb-%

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
	signoff sim $(CONFIG) spur --corner $(CORNER)
