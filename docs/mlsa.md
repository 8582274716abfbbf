# Match-line sense amplifier and VREF generator

Every word ends in a clocked latch comparator that compares its last match-line segment (ML) with a
reference node of its own (REF). REF is charged to VREF through a PMOS on CH, the same kind of
switch that precharges the line, and it carries a capacitor the size of a last segment, so that the
two inputs see the same capacitance when SE fires. VREF is made once for the macro by a resistor
divider, one step of VDD/33 below VDD, and it is switched off by EN.

```sh
ebecell mlsa --w-in 2u -o build/mlsa                         # 2 um input fingers, 30 mV at 3 sigma, as in the word
ebecell mlsa --w-in 2u --offset-target 20m --name mlsa_20m -o build/mlsa_20m
ebecell mlsa --offset-target 10m --name mlsa_10m -o build/mlsa_10m
ebecell vref -o build/vref
```

```python
from ebecell import MatchLineSA, write_views
sa = MatchLineSA(w_in=2.0)                            # the specification's example, 30 mV
print(sa.report())
write_views(sa.place(), "build/mlsa")                 # ringed; place(ring=False) is the row form
```

## Ports

| Port | Direction | Function |
|---|---|---|
| ML | in | last segment of the word's match line |
| VREF | in | reference level from the VREF generator |
| CH | in | precharge, active low; REF is connected to VREF while CH is low |
| SE | in | sense enable; the comparator fires on its rising edge and resets while it is low |
| MATCH | out | held result, high on match, from one SE to the next |
| VDD, VSS | supply | 3.3 V domain |

The VREF generator has EN (in, high to enable), VREF (out), VDD and VSS.

## Parameters

| Object | Field | Default | Range | Meaning |
|---|---|---|---|---|
| MatchLineSA | offset_target | 30m | 8 to 40 mV | 3-sigma input-referred offset of the whole comparator with the hold latch starting at mid-rail; the shift with the previous answer comes on top |
| | w_in | 0 | 0, or 0.30 to 5 um | finger width of the input devices, 0 lets the sizing choose |
| | c_ref | 20 fF | 12 to 200 fF | capacitance of the last segment, its precharge device excluded |
| | w_switch | 2 um | 0.6 to 10 um | width of the reference switch, in two fingers |
| VrefGenerator | units | 33 | 16 to 64 | equal resistor units of the divider; the step is VDD/units |
| | r_width, r_length | 0.5, 19.2 um | 0.5 to 2, 5 to 40 um | one rppd unit, about 10 kohm |
| | switch_w | 80 um | 10 to 120 um | enable switch from VDD to the top of the divider |
| | decap | 8000 fF | 500 to 20000 fF | gate capacitance on VREF |

A value out of range, zero, negative or garbled (such as `20mm`) stops the command with one line
and writes nothing.

## Circuit

The comparator is a StrongARM latch. The input pair (MINA on ML, MINB on REF) is interdigitated
with dummies, and its common source is pulled down by a tail on SE. While SE is
low, four PMOS hold both outputs and both drains of the pair at VDD. On the SE edge the side with
the higher input pulls its output down first, and the cross-coupled NMOS and PMOS latch the
difference to full swing. OUTN falls on a match. Each output drives one inverter, and a NOR latch
after them holds the answer while SE is low, so MATCH changes only when the next SE fires. The flip
point still moves towards the previous answer, by tens of mV.

REF's capacitor is an NMOS gate (gate on REF, source, drain and bulk on VSS) of c_ref less REF_TRIM,
at 4.74 fF a um2 (18.96 fF for 4 um2 at 3.2 V and tt, from a scratch AC run). The trim balances the
wiring of the two inputs in the extracted stand-alone build, which gives REF a longer route than ML
(out to MCREF and MSW at the block's right end). It is now -6.9 fF in the 30 mV build and -7.9 fF in the
20 mV build (see Measured figures for how it was chosen). The trim matters because the input pair draws far more charge from the
floating inputs at SE than the review assumed (see Kickback below), and it has to be set again when the
floorplan changes.

The VREF generator is 33 equal rppd units in one row, one unit from the top node to VREF and 32 to
VSS, so the step is VDD/33 whatever the sheet resistance and temperature do. An 80 um PMOS from VDD
to the top node, gated by ENB, switches the divider. It adds 0.4 to 0.9% to the step. An NMOS pulls
VREF to VSS while EN is low, and 8 pF of NMOS gate decouples VREF.

## Layout

The block is drawn on two rows of the ternary cell, 10.76 um tall with its rails, so that it can sit at
the end of a word's row. Its lower row shares y 0 to 5.38 um with the word, and the upper row lies above
it. The devices are upright kit PCells in three lanes:

| Lane | Devices | Gate contacts |
|---|---|---|
| A, on the lower VSS rail | MTAIL in two halves, the input pair MINA and MINB, MCREF (internal reference only) | above the fingers |
| B | the latch NMOS MLNA and MLNB, the inverters' NMOS, the NOR latch's NMOS and MON | above the fingers |
| P, the upper row | the latch PMOS, the four reset PMOS, the inverters' and NOR latch's PMOS, MOP, MSW (internal only) | below the fingers |

Each matched group (pair, latch NMOS, latch PMOS) is interdigitated ABBA with a dummy finger at each end,
and all three are centred on one vertical line, with the other devices to either side. The pair and the
latch NMOS use units of two fingers with the source on both ends, the latch PMOS units of one finger.
The tail is split into two halves, one either side of the pair, so that T is fed from both ends. The
devices come from `MatchLineSA.transistors()`, so the drawing follows whatever sizes the offset sizing
picks. The 10 mV build draws a pair of 8 fingers of 1.93 um at 3.87 um and gets longer, not taller.

Metal2 runs along each lane over the devices, on levels 0.41 um apart, and Metal3 crosses between the
lanes. Metal4 and above are left to the word. The matched nets have fixed levels, each side mirrored
about the other, with static nets outermost:

| Lane | Levels from the gate contacts outwards |
|---|---|
| A | ML, X1, T, X2, REF |
| B | Q, X1, OUTN, OUTP, X2, QB, VSS |
| P | VDD, OUTN, OUTP, QB |

Both sides' Metal2 lines have the same length, and the gate stubs of both sides run to the same
depth. The Metal3 lines of X1 and X2, OUTN and OUTP, and SN and SP are placed as mirror pairs, and no
other Metal3 line comes within two pitches of a matched net's line. SE reaches each tail half on a
Metal3 line of its own, so that nothing that switches runs along the pair. This matters more than it
looks. In a first version SE ran on Metal2 along the pair next to X1, and the 4 fF that this put on
X1 alone gave the comparator an offset of more than 100 mV (the offset bench saturated at its 100 mV
search range in all 40 samples).

ML enters at the left edge and REF at the right edge, both on Metal3 at the cell's ML track, and
each climbs a Metal3 riser in the gap beside the pair's end dummy. In the row form the two routes are
mirror images, and tests/test_mlsa.py checks that their Metal2, Metal3 and via areas agree. In the
stand-alone cell REF also runs on to MCREF and MSW at the right end, which REF_TRIM balances.

### Row form

The word places `MatchLineSA(reference="external").place(ring=False)`. Its cell on the left abuts our
left edge, and the mirrored cell of the reference segment abuts our right edge, so both neighbours
show us their right edge. Within 1.1 um of each edge there are only the rail stubs, a Metal2 riser
for VSS (0.25 um in) and one for VDD (0.75 um in), and in the upper row a well tap in a stub of that
row's NWell band. The tap sits 1.23 um in, so that its nBuLay keeps 1.5 um (NBL.b) from the tap of a
cell that abuts the upper row. Our own Metal3 keeps more than 0.21 um from both edges, apart from ML
and REF. There is no guard ring, and the tap strips on both long edges tie the NMOS.

| Pin | Layer | Where (um) |
|---|---|---|
| ML | Metal3 | y 0.20 to 0.40, from the left edge to the ML riser |
| REF | Metal3 | y 0.20 to 0.40, from the REF riser to the right edge |
| SE | Metal3 | 0.20 wide, y 2.85 to 3.25 |
| MATCH | Metal3 | 0.20 wide, y 3.65 to 4.05 |
| VSS | Metal1 | rails at y -0.16 to 0.16 and 10.60 to 10.92 across the block, stubs at y 5.22 to 5.54 at both edges |
| VDD | Metal1 | stubs at y 2.60 to 2.78 and 7.98 to 8.16 at both edges |

The word lands a Via3 from its SE and MATCH lines on Metal4 at y 3.05 and 3.85. Its CH line (Metal4,
y 2.25 to 2.45) and VREF line only pass over the block. In the internal form CH and VREF have pins of
the same size at y 2.35 and 4.65. For `w_in=2.0` at 30 mV the block is 37.79 by 10.76 um, ML runs to
x 10.665, REF starts at x 27.125, SE sits at x 8.595 to 8.795 and MATCH at x 6.29 to 6.49. We checked both
abutments with a scratch row of a cell, the block and a cell mirrored in x (build/scratch, not
committed), once alone and once with a second row mirrored in y above it. The kit's DRC deck, run by
`signoff run build/scratch/abut.toml --only drc`, finds nothing in either.

The upper row's NWell band runs the whole width of the block, so that the two well taps serve every
PMOS of the lane. LU.a allows 20 um from a PMOS to a tie of its well, so a row form wider than about
40 um would need taps between its edges, which the generator does not draw. It refuses such a block
with an error instead. The 30 mV build is 37.79 um wide and the 20 mV build 45.07 um, and the 10 mV
build (99.15 um) has only its stand-alone form. Its row-form cases are listed as expected failures in the
tests.

### Stand-alone form

`ebecell mlsa` writes the same lanes inside guard rings. A ptap ring encloses lanes A and B, with its
lower side where the row's VSS rail runs, and an ntap ring encloses lane P. The PMOS lane moves up by
the two rings and the well spacing between them, and only Metal2 and Metal3 cross from one ring to the
other. VSS is pinned on the ptap ring's lower side and VDD on the ntap ring's upper side.

| Build | Row form (w x h) | Stand-alone (w x h) |
|---|---|---|
| mlsa (`--w-in 2u`, 30 mV) | 37.79 x 10.76 um | 34.99 x 14.13 um (494 um2) |
| mlsa_20m (`--w-in 2u --offset-target 20m`) | 45.07 x 10.76 um | 43.02 x 13.72 um (590 um2) |
| mlsa_10m | refused | 97.65 x 13.37 um (1306 um2) |

### VREF generator

The generator stacks its parts bottom up at the right of a Metal3 channel that carries EN, ENB, TOP,
VREF, VDD and VSS: the divider, the decoupling capacitor, the NMOS and the PMOS, each in its own guard
ring. The default build is 50.64 by 96.28 um. The capacitor's 18 units (two fingers of 5 by 10 um
each) sit two to a row, and a ptap column runs through the ring between the two units of every row.
No part of its N+ Activ is then farther than about 11 um from a substrate tie (10.98 um by the
sampled measure in the vref tests, where LU.b allows 20 um).

## Sizing for the offset target

The target is the 3-sigma offset of the whole comparator, referred to the input. The sizing keeps
10% of it for the systematic offset that the reference trim leaves and splits the rest between the
input pair, the latch NMOS and the latch PMOS. The split is the one that gives the least total gate
area. Each group is drawn at a fixed gate W/L (4, 8 and 4), so that every term below falls with the
root of its area, and the areas are grown in steps of 5% until the drawn sizes meet the target.

The offset of one matched pair is the root of the sum of squares of four terms for each of its two
devices. The extracted netlist draws every finger on its own, and a device of n fingers of width w
and length l then has these terms:

| Term | Offset sigma |
|---|---|
| threshold | S_vt A_VT / sqrt(n w l) |
| current factor | S_beta 0.5% um / sqrt(n w l) (0.4% um for PMOS) |
| length | S_l (0.3 nm / l in %) / sqrt(n) |
| width | S_w (0.3 nm / w in %) / sqrt(n) |

A_VT is our own measured coefficient, 7.3 mV um for sg13_hv_nmos and 4.8 mV um for sg13_hv_pmos
(see Mismatch coefficient below). The 0.5% um, 0.4% um and the 3 nm spread of drawn length and width
are the kit's. The sensitivities S are the offsets that benches/mlsa_sensitivity.sp measures on the
extracted default build at tt when every finger of one device moves by 10 mV of threshold or by 1%
of current factor, length or width:

| Device | S_vt (mV/mV) | S_beta (mV/%) | S_l (mV/%) | S_w (mV/%) |
|---|---|---|---|---|
| input pair | 0.963 | 11.6 | 20.0 | 3.89 |
| latch NMOS | 1.23 | 5.94 | 10.3 | 1.42 |
| latch PMOS | 0.437 | 2.17 | 4.76 | 1.34 |

We measured these on the row form with the 4 um tail at tt (build with 4 fingers of 2 um at 1.37 um
in the pair, `signoff sim signoff/mlsa.toml mlsa_sensitivity --corner tt` after
`signoff extract signoff/mlsa.toml mlsa` and benches/sensitivity_deck.py). The column form's figures,
measured with its 1.37 um by 1 um tail, were 1.03, 9.07, 15.6 and 3.21 for the pair, 0.836, 2.78,
5.20 and 0.46 for the latch NMOS, and 0.197, 0.72, 1.54 and 0.46 for the latch PMOS. The faster tail
gives the pair less time to integrate before the latch takes over, so the latch's share grew by half
and every term of the pair grew too. With the old figures the row form read 9.6 mV of sigma against
a predicted 5.86 mV. The deck is written from the extracted netlist by benches/sensitivity_deck.py,
because the extracted devices are numbered, and it must be written again when the layout changes.

The deck is now written for the 30 mV default build. On it the deck reads 0.948, 10.5, 17.6 and 4.14
for the pair, 1.58, 7.79, 13.2 and 2.47 for the latch NMOS, and 0.372, 2.37, 6.10 and 0.208 for the
latch PMOS, with a nominal offset of -0.78 mV (`signoff sim signoff/mlsa.toml mlsa_sensitivity
--corner tt` on branch mlsa30, 2026-12-24). The latch NMOS terms are 28 to 74% higher than in the
table. With these figures the 30 mV build would be predicted at 9.71 mV instead of 8.93 mV, against
the 9.20 mV measured, so the sizing keeps the table.

A worked example for the default 30 mV: 3 sigma at 90% of the target is 27 mV, so sigma may be
9.0 mV. With 2 um fingers the method draws a pair of 4 fingers at 0.96 um (7.68 um2 a device, 6.43 mV
for the pair), latch NMOS of 4 fingers of 1.9 um at 0.96 um (5.45 mV) and latch PMOS of 2 fingers of
1.445 um at 0.74 um (2.94 mV), 8.93 mV together. The offset bench read 9.38 mV over 40 samples in a
design run. At 20 mV sigma may be 6.0 mV, and the method draws a pair of 4 fingers at 1.87 um
(14.96 um2 a device, 4.05 mV), latch NMOS of 6 fingers of 1.765 um at 1.34 um (3.79 mV) and latch PMOS
of 4 fingers of 1.02 um at 1.02 um (1.88 mV), 5.86 mV together, and the bench read 5.84 mV. Both design
runs were `signoff sim ... --samples 40 --corner tt` on the extracted cells, made before the 30 mV build
became the default, when the benches were mlsa_offset_30m and mlsa_offset. The sign-off figures are
under Measured figures.

### Speed against offset

The search budget gives the comparator 200 ps and the MATCH driver 350 ps at ss_hot, and the word
has to decide within 3 ns. An offset-sized StrongARM latch cannot do both at 20 mV. The 20 mV build
resolves in 2.0 ns at ss_hot (mlsa_decision on the extracted stand-alone). In a scratch run of the
extracted word with SE still taken from its last segment, it took 2.18 ns from SE to the hold latch at
ss_hot and the search 4.14 ns, against 1.21 ns and 3.15 ns for the 30 mV build in the same run. We tried
three ways to keep 20 mV and a fast comparator, each on the extracted stand-alone:

| Attempt | Sizes | Result |
|---|---|---|
| pair and latch at W/L of 8 and 16 instead of 4 and 8, sensitivities of the column form | pair 8 x 2 um / 0.78 um, latch 6 x 1.87 um / 0.70 um | resolve 0.84 ns at ss_hot, but one wrong answer at ss_hot |
| the same W/L with the sensitivities measured on it | pair 8 x 2 um / 0.79 um, latch 8 x 1.895 um / 0.95 um | sigma 6.77 mV against 5.95 predicted, resolve 1.06 ns, one wrong answer at ss_hot |
| a second pass of the method on that build | latch 10 x 1.62 um / 1.03 um | offset of -42 mV at ss_hot from the kick of the wider inputs, wrong answers at tt and ss_hot |

The default target is therefore 30 mV, the top of the range that the review allows, and the
specification's example `MatchLineSA(w_in=2.0)` is the same comparator that the word places
(`TcamWord.offset_target` is 30 mV too). The word's match margin at SE must then be at least 1.5 times
28.1 mV (3 times the measured 9.38 mV), and its margin rows hold 43 mV. The 20 mV build is kept as a
named extra (mlsa_20m), stand-alone in guard rings, with offset rows of its own.

## Measured figures

From `signoff run signoff/mlsa.toml -j 8` on a clean clone of main at 02fc55d (2026-12-25), on the extracted cells. mlsa is the
specification's example (2 um input fingers, 30 mV), the same comparator as the word's, and mlsa_20m is
the 20 mV build of 2 um fingers. The limits are our own and are stated in each row's about.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| mlsa_offset, mean and 3 sigma over 40 samples, hold latch starting at mid-rail, without the shift towards the previous answer | within 30 mV | -23.9 to +26.3 mV | | |
| mlsa_offset_prediction, sigma over 40 samples | 7.14 to 10.72 mV (the sizing's 8.93 within 20%) | 8.38 mV | | |
| mlsa_20m_offset, mean and 3 sigma over 40 samples, hold latch starting at mid-rail, without the shift towards the previous answer | within 20 mV | -17.8 to +17.5 mV | | |
| mlsa_20m_offset_prediction, sigma over 40 samples | 4.69 to 7.03 mV (the sizing's 5.86 within 20%) | 5.87 mV | | |
| mlsa_decision, wrong answers | 0 | 0 | 0 | 0 |
| mlsa_decision_mismatch, wrong answers in 40 samples | 0 | 0 in every sample | | |
| mlsa_resolve, SE to MATCH | at most 0.8 ns | 0.573 ns | 0.930 ns | 0.393 ns |
| match margin before SE (printed) | | 119 mV | 108 mV | 130 mV |
| mismatch margin before SE (printed) | | 75 mV | 68 mV | 81 mV |
| line excursion at SE (printed) | | -1248 mV | -940 mV | -1511 mV |
| REF excursion at SE (printed) | | -1249 mV | -915 mV | -1534 mV |
| REF below VREF at the end of a search (printed) | | 419 mV | 656 mV | 215 mV |
| vref_level, step below VDD | 88 to 113 mV | 100.5 mV | 90.8 mV | 110.4 mV |
| vref_level_mismatch, mean and 3 sigma over 40 samples | 97 to 104 mV | 98.8 to 102.3 mV | | |
| vref_ratio, step against VDD/33 | -1 to 1.5% | 0.55% | 0.89% | 0.36% |
| vref_wake, EN to within 5 mV | at most 700 ns | 530 ns | 509 ns | 556 ns |
| vref_settle, after 2 ns into 16 references 100 mV low | at most 15 mV | 11.5 mV | 11.3 mV | 11.5 mV |
| vref_current, EN high | 7.5 to 13 uA | 10.1 uA | 8.9 uA | 11.2 uA |
| vref_standby, EN low | at most 20 nA | 0.0118 nA | 1.86 nA | 0.0462 nA |
| vref_droop, 60 searches of 2 fC a word (stretch) | 20 mV | 49.2 mV | 48.5 mV | 50.8 mV |

The 30 mV example decides right at every corner and in every sample, and the planted input mismatch
(see Fault) is caught. It misses only its resolve row at ss_hot, by 107 ps. Its latch NMOS are 0.96 um
long, because the method sizes for offset alone and has no bound on regeneration. In the word the same
comparator takes 1.20 ns from SE to its hold latch at ss_hot, and the search still meets 3 ns
(tcam16x16 macro, Delay budget at ss_hot). The row stands in signoff/pending.

The 20 mV build is held to its offset rows only, because the decision bench instantiates mlsa by name
and another deck would be a new bench. When it was the cell mlsa, on main, it read the mismatching line
as a match at every corner and in every sample, and so never raised MATCH for the matching one, which
gave no resolve edge. Its offset is in range, so the latch is not unbalanced. It is too slow: in a
scratch run of the deck at tt, 1.5 ns after SE both outputs were still at 1.3 and 1.5 V while X1 and X2
had fallen to about 0.2 V, so the pair had lost its difference before the latch decided, and both
buffers had switched on the common dip. Its latch NMOS are 1.34 um long and its latch PMOS 1.02 um. The
earlier 20 mV build (column sensitivities, a latch 0.96 um long) decided right at every corner and
resolved in 0.85 ns at ss_hot, with a measured sigma of 9.6 mV against its predicted 5.86 mV.

REF's capacitor is trimmed to balance the stand-alone's inputs at tt. The trim grows with the input
pair (REF_TRIM and REF_TRIM_PER_UM2 in mlsa.py), fitted to the offset bench's nominal offset of the two
2 um builds, -0.49 mV at 30 mV and +0.09 mV at 20 mV with the fit. It was fitted again when the MATCH
NMOS went from 1 to 2 um and moved the floorplan of lane B: the nominal offsets had moved to -2.2 and
-2.1 mV, and 1 fF more on REF moved them by +17.6 and +22.3 mV (scratch `signoff sim` runs of
mlsa_offset and mlsa_offset_20m at tt, 2026-12-25). In the word REF is driven from the
reference segment, so the trim does not apply there.

The areas are 494 um2 for mlsa, 590 um2 for mlsa_20m, 1306 um2 for mlsa_10m and 4875 um2 for the VREF
generator (signoff's drawn boxes). The static current of the generator is 1.0 to 1.3 fJ a bit of
tcam16x16 for an 8 ns search, under a tenth of the sense share of the energy budget.

## Kickback

When SE fires, the input pair's channels form and each input gives up its share of the channel
charge. The gate of each input device is about 36 fF in the 30 mV example and 47 fF at 20 mV, well
above the 20 fF of the last segment, and both inputs fall by 0.9 to 1.5 V within 300 ps (the
excursion rows under Measured figures). The review's fix, equal capacitance on both inputs, makes
this fall common to both, and the decision rows of the 30 mV example show that it holds at every
corner. The balance is delicate, though. In scratch runs on the extracted 20 mV build the offset
moved by about 10.5 mV for each fF of difference between the line's stand-in and the reference
capacitor (22.0 mV and -17.7 mV with the stand-in 2 fF below and above the capacitor), and a build
with a pair 25% larger than that one had its 110 mV match difference reversed by the fall at ss_hot.
The word must therefore give REF a copy of its last segment (a dummy segment) rather than a capacitor
of about the right value, and the word's decision deck must show both excursions.

## Decision levels

Until the word exists, the decision bench takes its line levels from a hand calculation. VREF is one
step (VDD/33) below VDD. A matching line is left a tenth of the step low by the precharge, which is
the most that the word's minimum CH-low time is to leave (design-review D3). A single-mismatch line
has fallen two steps when SE fires, because SE comes from a replica detector set at the step plus a
margin delay of about the same length. The line is driven to these levels through a precharge PMOS
like the reference switch, and onto a stand-in of NMOS gate capacitance like the reference capacitor.

## Mismatch coefficient

We measure the threshold mismatch of the kit's 3.3 V devices on single transistors with
benches/pelgrom.sp. The threshold is the gate voltage that draws 100 nA times W/L at 0.1 V
drain-source voltage, and the bench prints it times the root of the gate area, so that its sigma over
the mismatch samples is the coefficient A_VT. Over 1,000 samples at tt (a design run,
`signoff sim` with `--samples 1000`) we find 7.2, 7.3 and 6.9 mV um for sg13_hv_nmos at 0.45, 4 and
16 um2, and 4.6, 4.8 and 4.6 mV um for sg13_hv_pmos, against the 7 and 4.5 mV um of the kit's
mismatch library. The kit's current-factor term and its 3 nm spread of length and width add under 1%
at this current, and a second draw of 1,000 samples moved single figures by up to 7%, so the measured
and kit figures agree within the error of the estimate. The sizing uses 7.3 and 4.8 mV um, the
largest figures measured. The rows avt_* hold the 40-sample figures within 30% of the kit's.

## Fault

sa_input_mismatch draws the input device on REF (MINB) with one finger more in each of its units,
1.5 times the one on ML, in a copy of the project. The ratio comes from a sweep of that device on the
extracted word, which gave a wrong answer at tt and ss_hot at 1.25 times and at every corner at 1.5
times. An earlier sweep on the schematic of an older build found the offset not monotonic in the
ratio, as the first review found for full-swing sensing. On the extracted copy of the 30 mV example
the patch reads the matching line as a mismatch at all three corners, so mlsa_decision counts one
wrong answer at each and the fault is caught (`signoff run signoff/mlsa.toml` on branch mlsa30,
2026-12-24). The product keeps its matched pair.
