# Views, tests and sign-off of ebecell
PYTHON ?= .venv/bin/python
# views are built from this folder's sources, never from an installed copy, so that a patched copy builds its own
EBECELL ?= PYTHONPATH=src python3 -m ebecell
CELL ?= tcam16x16

.PHONY: venv build views test signoff clean

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

build:
	$(EBECELL) cell -o build/tcam_cell
	$(EBECELL) cell -o build/tcam_cell_wide --name tcam_cell_wide --l 0.5u --wn 0.6u --wp 0.4u
	$(EBECELL) tile -o build/tcam_tile2x2
	$(EBECELL) tile -o build/tcam_tile2x2_wide --name tcam_tile2x2_wide --l 0.5u --wn 0.6u --wp 0.4u

# refresh the committed views after a change to a generator
views: build
	cp build/tcam_cell/tcam_cell.spice build/tcam_cell/tcam_cell.lef views/

test: venv
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build .venv
