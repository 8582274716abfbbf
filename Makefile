# Views, tests and sign-off of ebecell
PYTHON ?= .venv/bin/python
# views are built from this folder's sources, never from an installed copy, so that a patched copy builds its own
EBECELL ?= PYTHONPATH=src python3 -m ebecell
CONFIGS ?= tcam16x16 primitives mlsa
# make signoff CELL=tcam16x16 signs off that block's configuration alone
ifdef CELL
CONFIGS := $(CELL)
endif

.PHONY: venv build tcam word macro prim mlsa rings nets views test signoff clean

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

build: tcam prim mlsa

tcam:
	$(EBECELL) cell -o build/tcam_cell
	$(EBECELL) cell -o build/tcam_cell_wide --name tcam_cell_wide --l 0.5u --wn 0.6u --wp 0.4u
	$(EBECELL) tile -o build/tcam_tile2x2
	$(EBECELL) tile -o build/tcam_tile2x2_wide --name tcam_tile2x2_wide --l 0.5u --wn 0.6u --wp 0.4u
	$(MAKE) --no-print-directory word macro

# one word and its replica, their links, the column drivers under them, the control corner, and a 128-bit word in 32-cell segments to show that the generator scales
word:
	$(EBECELL) link -o build/tcam_link
	$(EBECELL) link --first --name tcam_link_first -o build/tcam_link_first
	$(EBECELL) link --reference --name tcam_link_ref -o build/tcam_link_ref
	$(EBECELL) link --tap --name tcam_link_tap -o build/tcam_link_tap
	$(EBECELL) timing -o build/tcam_timing
	$(EBECELL) word -o build/tcam_word16
	$(EBECELL) replica -o build/tcam_replica16
	$(EBECELL) drivers -o build/tcam_drivers16
	$(EBECELL) word --bits 128 --segment 32 -o build/tcam_word128
	$(EBECELL) control -o build/tcam_control

# the macro, by the specification's example command
macro:
	$(EBECELL) tcam --words 16 --bits 16 --segment 4 -o build/tcam16x16

# every primitive at its command's defaults, the specification's example pair, and the PMOS forms
prim:
	$(EBECELL) prim pair --dev sg13_hv_nmos --w 1.0 --l 0.45 --nf 4 --dummies --ring ptap -o build/pair
	$(EBECELL) prim pair --name pair_default -o build/pair_default
	$(EBECELL) prim pair --dev sg13_hv_pmos --name pair_pmos -o build/pair_pmos
	$(EBECELL) prim mirror -o build/mirror
	$(EBECELL) prim mirror --dev sg13_hv_pmos --name mirror_pmos -o build/mirror_pmos
	$(EBECELL) prim array -o build/array
	$(EBECELL) prim array --pattern ABBA/BAAB --dummies --name array_2row -o build/array_2row
	$(EBECELL) prim ring -o build/ring
	$(EBECELL) prim ring --kind ntap --name ring_ntap -o build/ring_ntap
	$(EBECELL) prim strap -o build/strap

# the sense amplifier as the specification's example (2 um input fingers at 30 mV, sized as the word's comparator),
# at 20 mV and at 10 mV, and the VREF generator
mlsa:
	$(EBECELL) mlsa --w-in 2u -o build/mlsa
	$(EBECELL) mlsa --w-in 2u --offset-target 20m --name mlsa_20m -o build/mlsa_20m
	$(EBECELL) mlsa --offset-target 10m --name mlsa_10m -o build/mlsa_10m
	$(EBECELL) vref -o build/vref

# the guard-ring rule on every cell that carries transistors
RINGED = pair pair_default pair_pmos mirror mirror_pmos array array_2row mlsa mlsa_20m mlsa_10m vref tcam_drivers16 tcam_control
rings:
	@status=0; for cell in $(RINGED); do printf "%s: " $$cell; klayout -b -r rules/guard_ring.py -rd gds=build/$$cell/$$cell.gds || status=1; done; exit $$status

# cells without transistors, whose nets signoff's lvs does not compare
nets:
	@status=0; \
	klayout -b -r rules/nets.py -rd gds=build/ring/ring.gds -rd ports=VSS || status=1; \
	klayout -b -r rules/nets.py -rd gds=build/ring_ntap/ring_ntap.gds -rd ports=VDD || status=1; \
	klayout -b -r rules/nets.py -rd gds=build/strap/strap.gds -rd ports="ML VSS" || status=1; \
	exit $$status

# refresh the committed views after a change to a generator
views: build
	cp build/tcam_cell/tcam_cell.spice build/tcam_cell/tcam_cell.lef views/
	cp build/pair/pair.spice build/pair/pair.lef build/mirror/mirror.spice build/mirror/mirror.lef views/

test: venv
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; $(MAKE) --no-print-directory rings nets || status=1; \
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

clean:
	rm -rf build .venv
