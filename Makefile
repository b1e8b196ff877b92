PYTHON ?= python3
CONFIG = signoff/ebesh.toml
DEMO = build/demo

.PHONY: deps test demo signoff ron clean

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

demo: deps
	signoff sim $(CONFIG) function --corner tt --out $(DEMO)/function
	signoff sim $(CONFIG) thd --corner tt --out $(DEMO)/thd
	$(PYTHON) -m ebesh.plots held $(DEMO)/thd/spec/thd/tt/held.txt $(DEMO)/held_output.png --title "thd bench at tt, schematic"
	$(PYTHON) -m ebesh.plots spectrum $(DEMO)/thd/spec/thd/tt/held.txt $(DEMO)/held_spectrum.png --title "thd bench at tt, schematic, 64 held samples"

signoff:
	signoff run $(CONFIG)

ron:
	$(PYTHON) -m ebesh.alpha

clean:
	rm -rf build
