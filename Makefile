PYTHON ?= python3
CONFIG = signoff/ebesh.toml
RUNS = build/signoff/ebesh/spec

.PHONY: deps test demo signoff ron plots clean

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

demo: deps
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) thd --corner tt
	$(PYTHON) -m ebesh.plots held $(RUNS)/thd/tt/held.txt doc/held_output.png

signoff:
	signoff run $(CONFIG)

ron:
	$(PYTHON) -m ebesh.alpha

clean:
	rm -rf build
