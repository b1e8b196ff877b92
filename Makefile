PYTHON ?= python3
CONFIG = signoff/ebesh.toml
DEMO = build/demo
LAYOUT = build/layout
CROSSINGS = slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES = function settle thd feedthrough loop noise supply startup stress kick

.PHONY: deps test demo signoff ron crossings layout layout-png model logic flow datasheet results clean

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

demo: deps layout
	signoff sim $(CONFIG) function --corner tt --out $(DEMO)/function
	signoff sim $(CONFIG) thd --corner tt --out $(DEMO)/thd
	$(PYTHON) -m ebesh.plots held $(DEMO)/thd/spec/thd/tt/held.txt $(DEMO)/held_output.png --title "thd bench at tt, extracted core"
	$(PYTHON) -m ebesh.plots spectrum $(DEMO)/thd/spec/thd/tt/held.txt $(DEMO)/held_spectrum.png --title "thd bench at tt, extracted core, 64 held samples"

signoff: layout
	signoff run signoff/ebesh_core.toml
	signoff run $(CONFIG)

crossings: deps layout
	signoff sim crossings/ebesh_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings
	$(PYTHON) -m ebesh.results build/crossings/spec/values.csv --config crossings/ebesh_crossings.toml --corners $(CROSSINGS) --ran > build/crossings/table.md
	cat build/crossings/table.md

ron:
	$(PYTHON) -m ebesh.alpha

model: deps layout
	signoff sim $(CONFIG) model_settle model_thd --corner tt,ss_cold,ff_hot --out build/model

logic:
	$(PYTHON) -m ebesh.logic build/ctrl/logic

flow:
	$(PYTHON) flow/run.py build/ctrl/flow

RUN = build/signoff/ebesh
SOURCES = --netlist "extracted core" --source model_settle="model and extracted core" --source model_thd=model \
	--source logic=Icarus --source flow="OpenROAD flow"

results:
	$(PYTHON) -m ebesh.results $(RUN)/spec/values.csv $(SOURCES)

datasheet: deps layout-png
	$(PYTHON) -m ebesh.datasheet $(RUN) doc/datasheet --document doc/datasheet.md

layout:
	$(PYTHON) layout/core.py $(LAYOUT)/ebesh_core.gds

layout-png: layout
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT)/ebesh_core.gds -rd png=doc/ebesh_core.png

clean:
	rm -rf build
