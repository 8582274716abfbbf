# ebecell

ebecell generates small ternary CAMs and the analog primitives they are built from, for the 3.3 V
thick-oxide domain of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos, 3.3 V ±10%, -40 C to 125 C). Every
block is a Python dataclass whose fields carry units and checked ranges. One placement of the block
is written three ways: a SPICE subcircuit, a GDS drawn with the kit's SG13_dev PCells under
`klayout -zz`, and a LEF abstract.

The first block is the ternary cell `tcam_cell`: two six-transistor latches written through SH and
SL, pass devices NA and NB onto the compare node CO, each with a PMOS beside it (PNA, PNB), a
two-device hold stack and the single match-line pull-down MS onto the row's match ground MG,
19 transistors in all. Its datasheet is [docs/tcam_cell.md](docs/tcam_cell.md).
The analog primitives (a device array by pattern, a matched pair, a current mirror, ptap and ntap
guard rings and a shielded match-line strap) are in [docs/primitives.md](docs/primitives.md). The
match-line sense amplifier, sized for an offset target, and the VREF generator are in
[docs/mlsa.md](docs/mlsa.md). The tcam16x16 macro (16 words of 16 bits, each word one row of cells, segment links, sense amplifier and
reference segment, with the replica row, the column drivers and the control corner) and the word it is built from
are in [docs/tcam16x16.md](docs/tcam16x16.md). What is still open is listed in
[signoff/pending](signoff/pending).

## Set-up

Two commands, from the top of a clone with the shared lock in `../shared`:

```sh
make signoff      # builds every view into build/, runs our own layout checks and signs off every configuration
make test         # makes .venv, installs ebecell with pytest, and runs the tests
```

`make signoff CELL=tcam16x16` signs off the macro's configuration alone (`signoff/tcam16x16.toml`, which also
holds the cells the macro is built from).

CI runs both through `.ci/run`, which also prints the open items, the core count and its run time.

## Tools

The machine must have KLayout, ngspice, Magic, Netgen, Python 3.11 and the IHP SG13G2 kit under
`$PDK_ROOT`. The project also needs `signoff`, the sign-off command of this machine, which runs the
kit's DRC deck, Magic and Netgen LVS, extraction, the benches in `benches/` at every corner, and the
planted faults. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` fails CI.

## Use

```sh
python3 -m pip install .
ebecell tcam --words 16 --bits 16 --segment 4 -o build/tcam16x16   # the macro
ebecell cell -o build/tcam_cell                       # default sizes
ebecell cell -o build/wide --name tcam_cell_wide --l 0.5u --wn 0.6u --wp 0.4u
ebecell tile -o build/tile --rows 2 --cols 2          # cells stepped as in the array
ebecell prim pair --dev sg13_hv_nmos --w 1.0 --l 0.45 --nf 4 --dummies --ring ptap -o build/pair
ebecell prim mirror --dev sg13_hv_pmos --ratio 2 -o build/mirror
ebecell mlsa --offset-target 20m -o build/mlsa       # prints the chosen sizes and predicted sigmas
ebecell vref -o build/vref
ebecell word -o build/tcam_word16                     # one row: 16 bits in segments of 4, links, sense amplifier
ebecell replica -o build/tcam_replica16               # the replica word with its SE timing
ebecell drivers -o build/tcam_drivers16               # a buffer for every column line, outputs on the word's columns
ebecell control -o build/tcam_control                 # CH buffer, ENB inverter and VREF generator, ringed
ebecell word --bits 128 --segment 32 -o build/w128    # the paper's word of four 32-cell segments
ebecell link --first -o build/link                    # one segment link, here the first of a row
```

Lengths take SPICE values (`0.45u`, `450n`) or plain numbers in um. A value out of range, an unknown
kit or device, a garbled pattern or option gives a one-line error and a non-zero exit, and nothing in the output folder
is touched. From Python:

```python
from ebecell import MatchLineSA, TcamArray
arr = TcamArray(words=16, bits=16, segment=4, sa=MatchLineSA(w_in=2.0))
arr.write_spice("build/tcam16x16"); arr.write_gds("build/tcam16x16"); arr.write_lef("build/tcam16x16")

from ebecell import Pair, TcamCell, write_views
write_views(TcamCell(l="0.5u").place(), "build/tcam_cell")
write_views(Pair(w=1.0, nf=4, dummies=True).place(), "build/pair")
```

A bench is run for design work through signoff, on the extracted cell or with `--schematic`, at
one corner or over mismatch samples:

```sh
signoff sim signoff/tcam16x16.toml cell_write --corner ss_hot
signoff sim signoff/tcam16x16.toml cell_truth --schematic --samples 40
```

## Repository

| Path | Contents |
|---|---|
| src/ebecell/ | units, fields, kit facts, placement, the SPICE, GDS and LEF writers, the CLI |
| src/ebecell/tcam/ | the ternary cell |
| src/ebecell/prim/ | the primitives: DeviceArray, Pair, Mirror, GuardRing, MatchLineStrap, and the column composer |
| src/ebecell/sense/ | the sense amplifier, its offset sizing and the VREF generator |
| rules/ | our own KLayout checks: the guard-ring rule, and the nets of cells without transistors |
| src/ebecell/klayout/ | the runner that draws a placement under `klayout -zz` |
| benches/ | ngspice decks for sign-off and characterisation |
| signoff/ | configurations, the locked limits and the pending list |
| views/ | committed SPICE and LEF of the cell, the example pair and the mirror, checked against a fresh build |
| tests/ | pytest; tests/cases holds our own inputs, tests/faults the planted faults |
| docs/, doc/ | datasheets, the macro's requirements, and the design review table (doc/design_review.rst) |
