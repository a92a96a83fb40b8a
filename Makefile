# idle-keeper: `make lib` builds every cell and view; `make test` runs the sign-off and tests.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
OUT    := build
JOBS   ?= $(shell nproc)

.PHONY: lib signoff test update-lib clean

$(VENV)/.ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

lib: $(VENV)/.ok
	$(PY) -m idlekeeper build --all --out $(OUT)

signoff: lib
	$(PY) -m idlekeeper signoff --out $(OUT) --jobs $(JOBS)

test: lib
	IK_OUT=$(OUT) IK_JOBS=$(JOBS) $(PY) -m pytest -q -ra tests

# copy regenerated LEF into lib/ (CI checks that they are equal)
update-lib: lib
	cp $(OUT)/lib/idlekeeper.lef lib/idlekeeper.lef

clean:
	rm -rf $(OUT)

docs/template.png: $(VENV)/.ok $(wildcard idlekeeper/*/*.py)
	$(PY) -m idlekeeper template-picture $@ --out $(OUT)

docs/or8_evaluate_delay.md: $(VENV)/.ok
	$(PY) -m idlekeeper.characterize.evaluate_delay $(OUT) $@
