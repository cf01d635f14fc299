# Layout flow

Each drawn cell is a short Magic script in this folder. It calls the kit's device generators for
the transistors, paints the routing and the ties itself, labels the ports and writes
build/layout/CELL.gds. Nothing that Magic writes is committed. The script is sourced in batch
mode with the kit's set-up:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/CELL.tcl

ccpair is the test cell of the flow and the pattern for the core. It holds a common-centroid
sg13_hv_nmos pair drawn as dummy, A, B, B, A, dummy, a two-device sg13_hv_pmos mirror in one
NWell, a substrate tie under the row, a well tie over the mirror and six labelled ports. Its
schematic, layout/ccpair.spice, is hand-written. The rule checker's tests also draw it, as a real
layout that must pass, and move its tie or add a line beside its rail to make it fail.

## blurt_core

blurt_core.tcl draws the gmF core, its steering devices and Req with the MREF replica, which
are the devices whose matching sets the rectifier's offset and gain. The references, gate drive
and pedestals stay on the schematic in blurt_coreaux. The cell is 132.0 um by 136.8 um
(18,064 um²) and holds 35 devices once LVS has merged the fingers.

| Row, from the bottom | Devices | Arrangement |
|---|---|---|
| L0 | tail xtn | five units |
| L1, L2 | sinks xsz and xszc | five units each, B A B A B over A B A B A |
| S | steering xs1 and xs2 with the gate replica xrn, Req (xr2, xr1), its replica (xr2r, xr1r), xvcd, degeneration bars of xtn, xsz and xszc | xrn split into four units around xs1 and xs2 |
| P1 | cascodes, dumps xd1 and xd2, replica dump xrp, both input pairs | an NWell on each bulk net, pairs A B B A |
| P2 | folds xfpz and xfpzc, Req sources xip and xim, xvci, PMOS tail xtp | one VDD well, folds A B B A A B B A A B, xim between the two units of xip |
| R | 36 rppd bars of the fold, ips and ims chains | fold pair A B B A, then ips and ims interleaved B A B ten times |

Every row ends in a one-finger dummy on each side, and the resistor array in a VSS dummy bar.
The matching follows from the placement:

- The input pairs, the sinks and the folds are common-centroid, so a gradient across the cell
  moves z and zc alike.
- xs1 and xs2 sit side by side in the middle of their gate replica, so the rest current of each
  output follows the replica.
- Req and its replica alternate in one row, and the sources of M and MREF are interleaved, so
  MREF tracks the resting level of M.
- The ips and ims chains both have the centroid of the resistor array.

Drains and sources leave each unit as metal1 columns, every row has its own metal2 tracks, and
metal3 risers join a net's tracks across rows. VSS spines on metal1 run up both sides and tie
every substrate rail. Each port is labelled at the left end of its metal2 track, VDD on the
rail of the VDD well and VSS on the left spine.

### Sizes

The top of the script has one line for each device of spice/blurt_core.spice, giving the
finger width, length and fingers of one unit, and two lines for the lengths of the bars. The
schematic is the reference. A new w or l there is an edit of that line here, and LVS compares
the two. Rows grow or shrink with their widest finger and the spines follow the longest row.
Only a change in the number of units needs the placement edited. We drew the core with wider
fingers in every row (xs1 and xs2 at 6 um, xtn at 22 um and 8 um long, xcpz at 12 um, the PMOS
pair at 18 um, 17 um bars) and with narrower ones (xs1 and xs2 at 4 um, sinks at 16 um, folds
at 14 um, an NMOS pair 1.5 um long, 10 um degeneration bars), and both passed DRC and LVS
against a schematic edited to match.

### Wiring capacitance

The figures in this part are from the core with 200u/10u sinks and tail. The core was then
redrawn with 400u/5u (four 20 um fingers a unit) and has not been broken down again.

Extraction gave 1,429 fF of wiring in all. The columns of the tail and sinks are contacted over
the middle 40% of each finger, and their tracks cross there. With full columns, Z and ZC carried
43.8 fF and 42.5 fF, and ns 42.2 fF, most of it to VBF. The nodes that set the rectifier's speed
now carry the following:

| Net | Wiring (fF) | Largest parts |
|---|---|---|
| Z | 38.3 | 14.1 to VBF in the sink rows |
| ZC | 37.1 | 12.4 to VBF in the sink rows |
| M | 28.0 | 8.1 to VSS |
| MREF | 18.1 | 6.2 to VSS, 5.3 to vc |
| ns | 25.9 | 10.5 to VBF, 7.0 to VSS |
| ps | 51.0 | 16.2 to INP, 15.6 to INN |

## Running

| Command | What it does | Time |
|---|---|---|
| `make layout` | Magic draws build/layout/ccpair.gds and blurt_core.gds, and extblock.py adds EXTBlock over the rppd bars | 1 s |
| `make layout-check` | own rules, then signoff drc, lvs and pex, then `signoff extract` | 10 s |
| `signoff run signoff/blurt_core.toml --only drc,lvs,pex` | checks and extracts the core | 12 s |
| `signoff run signoff/blurt_core.toml --only faults` | plants the missing via2 of tests/faults/core_missing_via.patch, which LVS must catch | 4 s |
| `signoff run signoff/blurt_core.toml --only spec` | rect_200m at the four corners on the extracted core | 12 min |
| `make doc/layout.png` | the picture of the core for the documents, with implants and markers hidden | 2 s |
| `make test` | includes the rule checker's tests on drawn cases, on ccpair and on blurt_core | 10 s |

`make layout-check` writes its own configuration of kind analog, build/layout/ccpair.toml, so
that CI, which judges every configuration in signoff/, never runs the test cell. The times below
were measured on ccpair (395 um², 16 fingers including the dummies).

| Step | Wall time |
|---|---|
| Magic drawing and GDS output | 0.5 s |
| signoff drc (three one-thread KLayout runs at once: front end 1.2 s, back end 3.8 s, extra rules 2.3 s) | 7 s |
| signoff lvs | 1 s |
| signoff pex | 1 s |
| `signoff extract` | 1.3 s |
| scripts/layout_rules.py | 0.2 s |

## Generators

We call a generator in three steps, so that every device is placed by its own origin and each
parameter set makes one cell that is placed as often as needed:

    set values [sg13g2::sg13_hv_nmos_check [dict merge [sg13g2::sg13_hv_nmos_defaults] $parameters]]
    set name [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$values]
    getcell $name child 0 0 parent ${x}um ${y}um
    identify xa1

`magic::gencell` does the same in one call, but it places the lower-left corner of the bounding
box, which moves with every parameter. The parameters we use are these:

- `w` is the width of one finger and `nf` the number of fingers. Magic extracts one device per
  finger and LVS merges them, so a schematic line `w=8u ng=4` matches two units of two 2 um
  fingers (checked on ccpair both ways).
- `conn_gates 1` joins the gates of the fingers with a metal1 strip, placed on top with
  `topc 1 botc 0` or below with `topc 0 botc 1`.
- `guard 0` leaves the ties to the script. `guard 1` draws a ring of hvpsd (NMOS) or of hvnsd in
  NWell (PMOS), and passed the kit's DRC on w 16 nf 10 and w 5 nf 16 devices.
- `viasrc 0 viadrn 0 viagate 0` leaves the vias to the script, for the reasons in the traps below.
- The PMOS generator draws its own NWell 0.62 um around the diffusion. We draw one NWell over
  the whole mirror and its tie as well.

## Placing and routing

Everything is painted with `box values` and `paint` in um, through three small procedures of the
script: `rect`, `via` and `pin`. Drains and sources leave the devices as vertical metal1
columns, the nets run as horizontal metal2 buses, and metal3 risers join bus groups across other
buses. A via is a 0.2 um square of via1 or via2, which Magic fills with exactly one cut. A
0.26 um column and a 0.3 um bus give the cut its endcaps. Ties are strips of hvpsd with an hvpsc
contact area (substrate) and of hvnsd with hvnsc inside NWell (well), each under a metal1 rail.
Shorted dummies (gate, drain and source on VSS) are dropped by LVS and stay out of the schematic.

## Ports

A port is a label on metal in the top cell, made with `label NAME c metal2` followed by
`select area label` and `port make`. The GDS then holds the text on the metal's text layer
(10/25) and a pin box on its pin layer (10/2). LVS found the ports from the text alone as well.
The names must equal the schematic's ports, which also give their order.

## Traps

| Trap | Fix |
|---|---|
| M1.a at a corner where a metal1 stub met the gate strip 0.105 um off its edge (Euclidean width 0.14 um) | The stub starts level with the strip's edge. |
| The generator's own vias break M2.d (metal2 area) on small devices (w 2 l 0.5 nf 2, w 0.5 l 0.6) and M2.b (metal2 space) on multi-finger ones (w 16 nf 10, w 5 nf 16, ccols 2) | Draw without them and route in the script. The multi-finger devices then passed. |
| Without vias, the same small devices left unrouted still break M1.d (metal1 area) at their gate and terminal pads | The routing must extend every pad of a small device. This was not tried here, since ccpair has no device that small. |
| Magic writes rppd without EXTBlock (111/0), which the kit's DRC and Magic's own GDS input need to see a resistor | layout/extblock.py adds it 0.18 um around the resistor's poly after every build. |
| Magic exits with 0 after an error in the script | The make rule searches the log for `Error` and checks that the GDS was written. |
| `magic::gencell` places by the bounding box | Make the cell and place it by its origin with `getcell`. |
| The first generator call under `-dnull` prints "Box tool must be present" | Harmless, the cell is complete. |
| signoff drc runs three KLayout processes at once | Count it as three jobs when sharing the machine. |

## Own rule checks

scripts/layout_rules.py measures LU.b and the wide-metal spacing rules on a GDS and a top cell,
and exits with 1 on a violation and 2 on an input that it cannot read. An N+ area is Activ
outside pSD, nSD.block and NWell. A substrate tie is Activ inside pSD, outside NWell and
PWell.block, that holds a contact. A wide line is the part of a metal wider than the rule's
width, and the run is the length of its edge over which any metal lies closer than the rule's
space.

The kit's deck, as signoff runs it, checks the same rules (LU.b in the front-end run, M1.e to
M5.f and the recommended TM2.bR in the back-end run), with these differences:

- LU.b in the deck flags an N+ area only when no part of it comes within reach of a tie, and it
  takes any P+ Activ outside NWell as a tie, contact or not.
- The deck takes the run of each pair of facing edges alone, so a neighbour that jogs by 10 nm
  halfway along a 1.8 um run passes there.
- TM2.bR in the deck leaves out inductor areas.

We ran the kit's deck on the failing cases of the tests. It agrees on every metal case and on a
far N+ area and a tie inside NWell, and it passes the cases below, which the script fails:

| Case | Script | Kit deck |
|---|---|---|
| N+ strip whose far end is 20.1 um from the tie | LU.b | clean |
| N+ square whose far corner is 20.5 um from the tie diagonally | LU.b | clean |
| P+ tie without a contact | LU.b | clean |
| Neighbour at 0.20 um with a 10 nm jog, 1.8 um of run | M1.e | clean |
