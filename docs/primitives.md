# Analog primitives

The primitives are the matched devices that the sense amplifier and the macro are built from. Every
one is drawn with the kit's nmosHV and pmosHV PCells (sg13_hv_nmos and sg13_hv_pmos), and every one
writes SPICE, GDS and LEF from one placement, from Python or from `ebecell prim KIND`.

```sh
ebecell prim pair --dev sg13_hv_nmos --w 1.0 --l 0.45 --nf 4 --dummies --ring ptap -o build/pair
ebecell prim mirror --dev sg13_hv_pmos --ratio 2 -o build/mirror
ebecell prim array --pattern ABBA/BAAB --dummies -o build/array
ebecell prim ring --kind ntap --width 6 --height 3 -o build/ring
ebecell prim strap --metal Metal3 --length 40 -o build/strap
```

```python
from ebecell import Pair, write_views
write_views(Pair(w=1.0, l=0.45, nf=4, dummies=True).place(), "build/pair")
```

## How the devices are drawn

`w` is the width of one finger, as a unit device is sized. Every unit is one PCell, handed its
finger width times its fingers. A DeviceArray unit and a mirror unit have `nf` fingers. A pair
splits each device into units of two fingers where the pattern allows it and of one finger
otherwise, so the example pair above is two devices of 4.0 um, each as two PCells of w = 2.0 um and
ng = 2. The netlist lists every unit as a transistor of its own, as the layout extracts.
A finger must be at least 0.30 um and lie on the 5 nm grid for both devices, because the PCells
widen a narrower finger or draw an off-grid one undersized without a word. One PCell draws at most
10 um.

The units of a row share nothing but their tracks. Each unit has a poly bar over its fingers with a
contact on every finger, and a Metal2 gate track above the row. Its source and drain columns run
down in Metal1 to Metal2 tracks below the row, one track for each net. A net that has more than one
track (a second row, or the mirror's gate and drain) is joined by a Metal3 spine at the right.
Dummies are one-finger units at both ends of every row, with gate, source, drain and bulk on the
rail (VSS for NMOS, VDD for PMOS), and they are in the netlist too, so LVS matches them as devices.

A ring is closed Activ 0.30 um wide with contacts along every side and a Metal1 strap over it. A
ptap ring has pSD and sits on VSS around NMOS. An ntap ring sits inside the NWell with the PMOS it
encloses and is on VDD. The rail tracks of the primitive run out over the strap and drop a Via1 on
it on both sides. The ring defaults to the kind that ties the devices' bulk, and a ring of the
other kind is refused. With `--ring none` the bulk is left to the block the primitive is placed
in. Such a primitive is not clean on its own (LU.b sees no substrate tie, and LVS an untied
substrate or well), which is why nothing without a ring is signed off alone. One thick-oxide box
covers the whole primitive, and the NWell of a PMOS primitive runs 0.62 um past its ring.

Our own layout rule (rules/guard_ring.py, `make rings`) reports every MOS of a primitive that no
closed ring of the right kind encloses, with the words "guard ring".

## Pair

Two devices A and B of `nf` fingers each on a common source. Common-centroid places the units
ABBA (repeated), interdigitated places them ABAB. The wiring of A and B is balanced as well as the
devices. Below the row the tracks run S, VSS, DA, DB, VSS from the row down, and above it VSS, GA,
GB, VSS from the gate bars up, so DA and DB (and GA and GB) each have a shield on one side and the
other on the other. The stubs of both drains reach down to the farther drain track, and those of
both gates up to the farther gate track, so they cross the same tracks over the same length. The
row pair_drain_balance holds the two drain capacitances within 2% of each other, and
pair_gate_balance the two gate capacitances.

| Port | Function |
|---|---|
| DA, DB | drains |
| GA, GB | gates |
| S | common source |
| VSS (NMOS) or VDD (PMOS) | bulk, ring and dummies |

| Parameter | Default | Range |
|---|---|---|
| dev | sg13_hv_nmos | sg13_hv_nmos, sg13_hv_pmos |
| w | 1.0 um | 0.30 to 5.0 um a finger, 5 nm grid |
| l | 0.45 um | 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um |
| nf | 2 | 1 to 16 fingers a device, even for common-centroid |
| style | common_centroid | common_centroid, interdigitated |
| dummies | off | |
| ring | auto | auto, ptap, ntap, none |

### Offset of the example pair

The kit's mismatch library (sg13g2_moshv_mismatch.lib with sg13g2_moshv_mod_mismatch.lib, loaded by
the mos_tt_mismatch section of cornerMOShv.lib) gives every sg13_hv_nmos instance its own threshold
shift with a sigma of 7 mV um over the root of its gate area, and a current factor with a sigma of
0.5% um over the same root. The area is the instance's total w times l, so splitting a device into
fingers changes neither. The library also draws w and l of every instance with 3 nm sigma, which
shrinks only with the number of instances.

The pair_offset bench holds both drains at VDD - 0.8 V, feeds 20 uA into the common source and lets
an ideal loop set gate B so that the drain currents are equal. The offset is V(GB) - V(GA). At
10 uA a side the bench gives gm/Id = 14.30 /V at tt (Id/gm = 69.9 mV). Each device of the example
pair is 4.0 um by 0.45 um, 1.8 um2.

| Term | Arithmetic | Sigma of the offset |
|---|---|---|
| threshold of one device | 7 mV um / sqrt(1.8 um2) | 5.22 mV |
| threshold of the pair | sqrt(2) x 5.22 mV | 7.38 mV |
| current factor of the pair | sqrt(2) x 0.5% / sqrt(1.8) x 69.9 mV | 0.37 mV |
| Pelgrom figure, both in quadrature | | 7.39 mV |

The row pair_offset holds the sigma over 40 mismatch samples at tt within 20% of 7.39 mV (5.91 to
8.87 mV). The 3 nm length draw is not in that figure. Lengthening all of device A by 3 nm moves the
offset by 2.70 mV in the bench, so with four extracted fingers a side it adds
sqrt(2) x 2.70 / sqrt(4) = 1.91 mV, and 7.63 mV in all. We keep the Pelgrom figure as the reference,
because it is what the comparator sizing will use, and note that the length term makes the
simulated sigma read about 3% high at this length. With 40 samples the sigma itself has a 90%
interval of about 19%, so the fixed seeds keep the row repeatable rather than the window being wide.
The 40-sample run gives 7.72 mV, 4.5% above the Pelgrom figure. In a design run of the same bench on
the layout before the tracks were balanced, 300 samples gave 7.63 mV on the extracted pair and
8.07 mV on the schematic (`signoff sim ... pair_offset --samples 300`).

## Mirror

A diode-connected reference of `nf` fingers and `ratio` output units of the same size, placed with
the reference in the middle (OOROO for a ratio of 4).

| Port | Function |
|---|---|
| IN | reference drain and every gate |
| OUT | output drain |
| VSS (NMOS) or VDD (PMOS) | sources, bulk, ring and dummies |

| Parameter | Default | Range |
|---|---|---|
| dev | sg13_hv_nmos | sg13_hv_nmos, sg13_hv_pmos |
| w | 1.0 um | 0.30 to 10 um a finger, w times nf at most 10 um |
| l | 1.0 um | 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um |
| nf | 2 | 1 to 8 fingers a unit |
| ratio | 4 | 1 to 8 |
| dummies | off | |
| ring | auto | auto, ptap, ntap, none |

The mirror_ratio bench feeds 10 uA into IN and holds OUT first at V(IN), then at VDD/2. With OUT at
V(IN) the units are identical and only the extracted wiring can move the ratio, so the row
mirror_ratio holds the error within 1% (a unit too many or too few reads 25%). With OUT at VDD/2 the
error is channel-length modulation, (VDD/2 - V(IN)) times the output conductance over 40 uA, which
the bench's own output conductance puts at 3.2% (ss_hot) to 8.9% (ff_cold) and averaging the kit's
conductance at both levels at 3.8% to 10.9%. The row mirror_ratio_mid holds it between 1.5% and 14%.

## DeviceArray

Unit devices of `nf` fingers placed by a pattern of capital letters, one letter a device, rows split
by "/" (ABBA, or ABBA/BAAB for two rows). Every device has its own drain, gate and source.

| Port | Function |
|---|---|
| DX, GX, SX | drain, gate and source of device X, for every letter in alphabetical order |
| VSS (NMOS) or VDD (PMOS) | bulk, ring and dummies |

| Parameter | Default | Range |
|---|---|---|
| dev | sg13_hv_nmos | sg13_hv_nmos, sg13_hv_pmos |
| w | 1.0 um | 0.30 to 10 um a finger, w times nf at most 10 um |
| l | 0.45 um | 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um |
| nf | 2 | 1 to 16 fingers a unit |
| pattern | ABBA | up to 4 rows of 32 units, rows of equal length |
| dummies | off | |
| ring | auto | auto, ptap, ntap, none |

## GuardRing

A ring alone, with an opening of `width` by `height`. Other primitives draw the same ring around
themselves with `--ring`.

| Port | Function |
|---|---|
| VSS (ptap) or VDD (ntap) | the ring |

| Parameter | Default | Range |
|---|---|---|
| kind | ptap | ptap, ntap |
| width, height | 4.0 um | 1.0 to 200 um |

## MatchLineStrap

A straight ML wire between two VSS shields on the same metal, the shields joined at both ends by a
crossbar one metal below, which passes under the end of ML. Both ends of ML are left free.

| Port | Function |
|---|---|
| ML | the signal wire |
| VSS | both shields |

| Parameter | Default | Range |
|---|---|---|
| metal | Metal3 | Metal2, Metal3, Metal4 |
| length | 20 um | 2 to 200 um |
| width | 0.20 um | 0.20 to 2 um |
| space | 0.21 um | 0.21 to 2 um, at least 0.24 um beside a wire wider than 0.39 um |
| shield | 0 (as width) | 0, or 0.20 to 2 um |
| ring | none | none, ptap, ntap |

## Measured

Every figure below is from `signoff run signoff/primitives.toml` in the CI run of 2026-12-23 on the
extracted cells. Areas are signoff's drawn boxes, which include the thick oxide and NWell past the
ring, and wiring is the extracted wiring capacitance.

| Cell | Built with | Area (um2) | Wiring (fF) |
|---|---|---|---|
| pair | the example command | 90.02 | 23.21 |
| pair_default | `prim pair` | 49.07 | 11.74 |
| pair_pmos | `prim pair --dev sg13_hv_pmos` | 54.84 | 12.83 |
| mirror | `prim mirror` | 89.27 | 15.54 |
| mirror_pmos | `prim mirror --dev sg13_hv_pmos` | 98.81 | 16.82 |
| array | `prim array` | 58.80 | 13.70 |
| array_2row | `prim array --pattern ABBA/BAAB --dummies` | 173.71 | 54.51 |
| ring | `prim ring` | 21.72 | 0 |
| ring_ntap | `prim ring --kind ntap` | 34.11 | 0.54 |
| strap | `prim strap` | 20.40 | 10.60 |

| Row | Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| pair_offset | offset sigma, 40 samples at tt (mV) | 5.91 to 8.87 | 7.72 | | |
| pair_drain_balance | DA against DB (%) | at most 2 | 0.45 | 0.45 | 0.45 |
| pair_gate_balance | GA against GB (%) | at most 2 | 0.50 | 0.50 | 0.50 |
| mirror_ratio | ratio error, OUT at V(IN) (%) | -1 to 1 | 0.000 | 0.000 | 0.000 |
| mirror_ratio_mid | ratio error, OUT at VDD/2 (%) | 1.5 to 14 | 6.33 | 3.70 | 10.29 |

The pair_balance bench reads 7.25 fF on DA and 7.22 fF on DB, and 10.60 fF on GA and 10.55 fF on GB,
at tt. Before the tracks were balanced the same extraction gave 5.98 fF of wiring on DA against
3.94 fF on DB (a sum over the capacitors of `signoff extract`, read once while the layout was
changed, not a committed check).

All cells pass the kit's DRC deck and LEF, and the cells with transistors pass LVS. The bare rings
and the strap have no transistors, and signoff's LVS refuses a schematic without a device, so
their nets are checked by rules/nets.py (`make nets`) instead, and their LVS items stay in
signoff/pending.
