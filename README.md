# odlet

odlet generates logic cells for IHP SG13G2 in which every NMOS sits inside a p+ guard ring (ptap1) and every PMOS inside an n+ guard ring (ntap1). The rings are tied to their own Metal2 nets, VSUB and VNW, and never to the switching rails VSS and VDD, so that the logic of a particle monitor can sit beside charge amplifiers and PLLs without coupling its supply noise into their substrate. A cell starts as a transistor netlist rendered from a hand-written family template. A CP-SAT model chooses the order of the fingers in both rows, places them with their gate pads and contacts, routes Metal1 and proves the cell's width least, and the solution is written out as a klayout.db script (the layout source), which is committed and built into GDS. The library does not abut sg13g2_stdcell.

## Template

Cells sit on `odlet_site`, 0.48 um wide and 5.04 um tall (12 Metal1 tracks of 0.42 um). Rows are flipped in alternation, so the VSS rails and outer p+ bands are shared by the rows on either side of a VSS edge, and the VDD rails and outer n+ bands likewise. Heights are measured from the cell's VSS edge. Every number below is held once in `odlet/rules.py`.

| Item | Layers | y (um) | Net |
| --- | --- | --- | --- |
| VSS rail | Metal1 | -0.15 to 0.15 | VSS |
| outer p+ band | Activ in pSD (ptap1) | Activ 0.30 to 0.60, pSD 0.27 to 0.63 | VSUB |
| outer p+ band islands | Cont, Metal1, Via1 | Metal1 0.33 to 0.63 | VSUB |
| VSUB rail | Metal2 | 0.39 to 0.63 | VSUB |
| NMOS row | Activ | 0.93 to 1.43 (fingers up to 0.50) | |
| NMOS gate pads | GatPoly, Cont | 1.50 to 1.80 | |
| inner p+ band | Activ in pSD (ptap1) | Activ 1.87 to 2.17, pSD 1.84 to 2.20 | VSUB |
| NWell | NWell | 2.41 to the VDD edge | |
| inner n+ band | Activ (ntap1) | 2.65 to 2.95 | VNW |
| PMOS gate pads | GatPoly, Cont | 3.02 to 3.32 | |
| PMOS row | Activ in pSD | Activ 3.39 to 4.11 (fingers up to 0.72), pSD 2.98 to 4.41 | |
| outer n+ band | Activ (ntap1) | 4.44 to 4.74 | VNW |
| outer n+ band islands | Cont, Metal1, Via1 | Metal1 4.41 to 4.71 | VNW |
| VNW rail | Metal2 | 4.41 to 4.65 | VNW |
| VDD rail | Metal1 | 4.89 to 5.19 | VDD |
| ring sides | Activ, 0.30 wide, centred on each cell edge | p+ 0.30 to 2.17, n+ 2.65 to 4.74 | VSUB, VNW |

The rails are 0.30 um wide and centred on the cell edges. The NWell starts at 2.41 um, which gives NW.f to the inner p+ band and NW.e to the inner n+ band, and runs to the VDD edge. The pSD of the p+ ring encloses its Activ by 0.03 um (pSD.c1), and the PMOS pSD runs from 2.98 to 4.41 um, 0.03 um clear of both n+ bands (pSD.d1). Device Activ starts 0.36 um inside each cell edge (Act.b and pSD.d from the ring side), and GatPoly in the pad strips 0.22 um inside it (Gat.d from the ring side, and Cnt.e for the pad's Cont).

A ring side is half drawn in each neighbour. The bands and the two half sides of a cell form closed Activ rings inside the cell, but a half side at the cell's edge needs pSD (pSD.c1) and NWell (NW.e) beyond that edge, so a cell alone is not DRC clean at its edges. The tap policy follows from this. Every row ends in `odlet_tap`, which gives the last cell's half sides the pSD and NWell that they need, and `odlet_tap` also stands in columns across the rows. Every cell carries its own ties as well: each outer band is contacted through Metal1 islands with Via1 to its Metal2 rail in every gap that no source strap needs. Tapless cells are not made, because multiple-cell upsets are tied to missing well contacts (Effects of Neutron-Induced Well Potential Perturbation for Multiple Cell Upset of Flip-Flops in 65 nm, Sections IV and V).

Gate poly never crosses a band, so every input has separate NMOS and PMOS gates, each ending in a contacted pad in its row's pad strip, and the input's Metal1 joins the two pads across the middle of the cell. Every signal pin covers at least one access point, where a Metal2 track (x = 0.24 + 0.48 k um) crosses a Metal1 track 3 to 9 (y = 0.42 k um) with room for a Via1 and its enclosures. Tracks 2 and 10 are never access points, because a Via1 landing there is closer than Mn.b to the VSUB or VNW rail and closer than M1.b to the islands. Metal2 inside a cell carries only the VSUB and VNW rails. Signal Metal1 keeps 0.09 um from the left and right cell edges.

`odlet_fill_1` fills one site. Two half sides would leave 0.18 um of Activ between them (Act.b) and a pSD slot, so it draws solid tie Activ across the site at both ring heights, with pSD over the p+ part up to its edges, and one contacted island with Via1 on each outer band, 0.30 um wide (M1.d) and 0.09 um clear of each edge.

`odlet_tap` is two sites wide. It carries via stacks from its VSUB and VNW rails to Metal4 pads 0.20 by 0.72 um, centred at x = 0.24 um (VSUB) and x = 0.72 um (VNW), so that block-level Metal4 straps can join the rails of every row. Its p+ tie Activ (0.21 to 0.75 um across, 0.30 to 2.17 um up) stops Act.b inside both side edges and its n+ tie Activ (0.24 to 0.72 um, 2.65 to 4.74 um) stops NW.e inside them, while its pSD (0.27 to 2.20 um) and NWell run from edge to edge. One tap therefore serves both row ends and the interior columns, and no shape of it lies past the end of a row. Each tie is contacted by a column of Cont under a Metal1 strip that joins its island. Mirrored in y, the tap's VSUB and VNW pads would exchange columns, so its LEF allows only the flip of the row (SYMMETRY X).

## Nets and pins

| Pin | Direction | Layer | Use |
| --- | --- | --- | --- |
| VDD | inout | Metal1 rail | power |
| VSS | inout | Metal1 rail | ground |
| VNW | inout | Metal2 rail (Metal4 pad in odlet_tap) | n-well bias, tied to a quiet supply at block level |
| VSUB | inout | Metal2 rail (Metal4 pad in odlet_tap) | substrate, tied to a quiet ground at block level |
| A, B, C, D, A1, A2, B1, B2, C1 | input | Metal1 | logic inputs, named as in sg13g2_stdcell |
| Y, X | output | Metal1 | logic output (X for the non-inverting odlet_buf_2, as sg13g2_buf_2 names it) |
| HI, LO | output | Metal1 | constant 1 and 0 of odlet_tie |

Every PMOS bulk is VNW and every NMOS bulk is VSUB. VSUB and VNW are never joined to VSS and VDD inside the library.

VNW must never be more than 0.3 V below VDD, including during power-up and power-down, so VNW is powered first or together with VDD. Below that, the forward-biased junction between the p+ source of every PMOS on VDD and its n-well injects current into the substrate beside the analog blocks and can start latch-up. Within 0.3 V the junctions already conduct at 125 C, about 1 nA a cell at slow (1.05 nA for odlet_inv_1 with VNW 0.3 V low, signoff's vnw_lag bench), several times the cell's leakage of 77 to 305 pW, which the Liberty gives with VNW at VDD.

## Cells

| Cell | Function | Size (um) | Area (um2) | Nearest kit cell | Kit area (um2) |
| --- | --- | --- | --- | --- | --- |
| odlet_inv_1 | Y = !A | 1.92 by 5.04 | 9.68 | sg13g2_inv_1 | 5.44 |
| odlet_nand4_1 | Y = !(A & B & C & D) | 3.36 by 5.04 | 16.93 | sg13g2_nand4_1 | 10.89 |
| odlet_nor4_1 | Y = !(A \| B \| C \| D) | 3.36 by 5.04 | 16.93 | sg13g2_nor4_1 | 10.89 |
| odlet_aoi21_1 | Y = !(A1 & A2 \| B1) | 2.88 by 5.04 | 14.52 | sg13g2_a21oi_1 | 9.07 |
| odlet_inv_4 | Y = !A | 3.36 by 5.04 | 16.93 | sg13g2_inv_4 | 10.89 |
| odlet_buf_2 | X = A | 2.88 by 5.04 | 14.52 | sg13g2_buf_2 | 9.07 |
| odlet_oai211_1 | Y = !((A1 \| A2) & B1 & C1) | 2.88 by 5.04 | 14.52 | sg13g2_o21ai_1 | 9.07 |
| odlet_aoi22_2 | Y = !(A1 & A2 \| B1 & B2) | 5.28 by 5.04 | 26.61 | sg13g2_a22oi_1 | 10.85 |
| odlet_psc | Y = A, two inverters of opposite skew | 5.28 by 5.04 | 26.61 | sg13g2_buf_1 | 7.26 |
| odlet_tie | HI = 1, LO = 0 | 1.92 by 5.04 | 9.68 | sg13g2_tiehi and sg13g2_tielo | 7.26 each |
| odlet_tap | row end and tap column | 0.96 by 5.04 | 4.84 | none | |
| odlet_fill_1 | filler that continues both rings | 0.48 by 5.04 | 2.42 | sg13g2_fill_1 | 1.81 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/odlet.toml` in `make check`, and the kit's areas are those of its typ Liberty. The logic cells' areas are 1.56 to 1.78 times those of the kit cells of their drive, because a cell is 5.04 um tall against 3.78 um and carries its own rings, odlet_aoi22_2 at drive 2 is 2.45 times sg13g2_a22oi_1 at drive 1, and odlet_psc, with its 4 um output PMOS, is 3.67 times sg13g2_buf_1. Every finger of the logic cells other than odlet_psc is of the full row width, 0.50 um for NMOS and 0.72 um for PMOS, which is 0.68 and 0.64 of the widths in sg13g2_inv_1. A drive-1 device is one finger. odlet_inv_4 has four fingers in each row (2.00 and 2.88 um, 0.68 and 0.64 of sg13g2_inv_4's 2.96 and 4.48 um), and odlet_buf_2 is a one-finger inverter driving a two-finger one. odlet_aoi22_2 is drive 2: each PMOS device is two fingers, and each NMOS series stack is two copies of the stack, each with its own inner node (n1_1 and n1_2 for the A stack), because netgen merges parallel devices but not parallel stacks, so a schematic with one inner node would not match a layout with two. The width in sites of each logic cell is the least that the model allows within its stated limits, found by CP-SAT and decided again by z3, and one site less has no row order that fits (Constraint model). The kit has no OAI211, so odlet_oai211_1 is set beside sg13g2_o21ai_1 (Y = !((A1 | A2) & B1)), which has one input less, and it has no drive-2 AOI22, so odlet_aoi22_2 is set beside sg13g2_a22oi_1 at drive 1.

odlet_psc is the pulse-stretching cell of the particle monitors. Its first inverter drives the inner net mid, and mid drives the output inverter. In use A is held low, so the first inverter's NMOS (MN0) and the second inverter's PMOS (MP1) are off, and a particle strike on their drains, or a high pulse on A, is passed on by these wide off-state devices and restored by the narrow and long on-state devices (MP0 and MN1). A high pulse therefore leaves each stage with its rising edge early and its falling edge late, and widens by the difference.

| Option of `odlet gen psc` | Device | Default (um) |
| --- | --- | --- |
| `--wn-off` | MN0, first inverter's NMOS, length 0.13 | 1 |
| `--wp-on` | MP0, first inverter's PMOS, length `--l-on` | 0.5 |
| `--wn-on` | MN1, second inverter's NMOS, length `--l-on` | 0.5 |
| `--wp-off` | MP1, second inverter's PMOS, length 0.13 | 4 |
| `--l-on` | length of MP0 and MN1 | 0.5 |

The sizes are kept as the strings typed, so `--wp-off 4` gives `w=4u` in the schematic and `--l-on 0.5` gives `l=0.5u`. The committed odlet_psc is `odlet gen psc --wp-off 4 --wn-on 0.5 --l-on 0.5` with the other defaults. Its 4 um PMOS folds into four fingers of 0.67 um and two of 0.66 um, so that the drawn width is exactly the typed one. A size that is not a plain decimal number, a length under the kit's least of 0.13 um or off the 10 nm grid, and a width that no whole number of fingers can make are refused with a message that names the limit, and nothing is written. A finger of any cell must also leave room for its Cont with M1.b to the pad Metal1 of its row, which needs 0.37 um for NMOS and 0.32 um for PMOS, so a device that folds into narrower fingers is refused before solving.

odlet_tie holds both constants in one cell, as sg13g2_tiehi and sg13g2_tielo do in two. Its PMOS (gate LO) pulls HI to VDD and its NMOS (gate HI) pulls LO to VSS, so no gate is tied to a rail. With no load this is the only operating point, because each device carries no current only at a rail. From the wrong state (HI low, LO high) both devices are off, and their off currents and drain junctions pull the outputs towards the right one. In ngspice on the extracted netlist, started from that state with both outputs open, HI passes half of VDD after 5.04 us at typ and 0.80 us at slow (one run of `tests/test_tie.py`, whose start-up transient takes steps of at most 2 ns). A load on HI or LO makes the recovery longer.

Each cell lives in `cells/NAME/`: the schematic `NAME.sp` rendered from the family template, the layout source `NAME.py`, the abstract `NAME.lef`, the Liberty files `NAME_typ.lib` and `NAME_slow.lib`, and the Verilog model `NAME.v` with a specify block. The site is `lef/odlet_site.lef`. Every cell of the first release is built, and the views and benches still to come are listed in `signoff/pending`.

## Constraint model

The model is geometric, on the 10 nm grid, and is solved with CP-SAT (`odlet/model.py`, with the level heights in `odlet/levels.py`, the row placement in `odlet/placement.py`, the paths across the middle in `odlet/crossing.py` and the lane and top line in `odlet/passages.py`). Every run uses one worker, seed 1 and a limit in CP-SAT's deterministic time, so the same command gives the same layout on any machine.

The order of the fingers is split into subproblems. A device wider than one finger is folded into parallel fingers of one gate net, and the fingers of each row are taken in every order and orientation. Fingers of the same shape (gate net, width, length and terminal nets) are interchangeable, so an order is counted once however its identical fingers are permuted. A series stack at drive k is k copies of the stack, each with its own inner node, and the copies of one stack are interchangeable as wholes, so a copy is begun only after the copy before it, and rows are told apart with the copies' inner nodes renamed in the order in which they appear. A schematic whose inner node joins folded devices of one stack is refused before solving. Facing terminals of the same net share diffusion, any other pair is a diffusion break (Act.b), and a shared node is contacted only where its net has terminals elsewhere or is a port, so a series node between two gates carries no contact. A forward pass gives the least Activ span of a row under Act.b, Cnt.c, Cnt.f, Gat.b and the pad rules, with each gate's GatPoly bar (below) starting as far left as it may and its pad at that start, and a gate of the same net as the gate before it sharing that gate's bar, and an order whose span does not fit the width is dropped. The pass also runs on a row as it is begun, and the row is dropped as soon as its last gate, a gate and Gat.b for each finger still to come and a closing contact pass the width. Every remaining pair of an NMOS order and a PMOS order is one CP-SAT subproblem. Only one of a pair and its mirror image is solved, because the template and the Metal2 track grid are symmetric about the cell's centre. A pair is also dropped where no set of paths that never cross (below) can join pads of one input in both rows, carry every input and end in every run of an input's neighbouring gates that only a path can join, because the model refutes such a pair by the same rule (`tests/test_passages.py` offers every path on one such pair and CP-SAT finds it infeasible). Such a run is a PMOS run of an input with several runs in its row, because nothing rises from a PMOS pad to the top line, or an NMOS run beside no uncontacted node, where no drop can stand. The least width is the first width with a feasible subproblem, and the proof of one site less is that every subproblem at that width is infeasible, or that no pair of row orders fits it.

The fingers of one Activ piece may differ in width and length. Each gate takes its length from its device, and a gate longer than its pad (odlet_psc's 0.5 um gates) holds the pad inside its length where the pad sits on it. The contacts of a finger narrower than the row are centred on it where their Metal1 keeps M1.b from the pad Metal1 of the row, and otherwise move away from the pad strip, so the two Cont of odlet_psc's 0.66 and 0.67 um fingers stand at 3.48 to 3.64 and 3.82 to 3.98 um, and the PMOS contact level starts at 3.43 um in that cell. Where neighbouring fingers of one piece differ in width, the Activ steps with the wider finger running Act.c (0.23 um) past its gate, so every gate has diffusion of its own width on both sides, and a node between two such gates that carries no contact keeps them Act.c apart.

Inside a subproblem the row positions are variables. Contacts may stand off their gates by more than Cnt.f. A gate's pad may sit anywhere in its row's pad strip, on a GatPoly bar 0.30 um tall that runs through the strip from the gate to the pad, and the bars of neighbouring gates keep Gat.b while both ends of the bars run left to right, so that a bar merged with the next never reaches past it (the pad's Cont keeps Cnt.d inside the bar, and Cnt.e and Gat.d hold from the strip's edges and from the ring side at the cell edge, 0.22 um in). A pad off its gate lets a tie or a path of another net come down over the gate. The bars of two neighbouring gates of one net (no other gate between them) may merge into one bar, and a gate whose bar merges with a neighbour's may go without a pad of its own. Metal1 of another net may cross a bar wherever it has no Cont, because no rule forbids Metal1 over poly. In odlet_inv_4 one bar runs across the four A gates of each row with a single pad, and Y rises over both bars.

| Cell | Fingers in each row | Sites | Subproblems at that width, with the symmetries | Without them |
| --- | --- | --- | --- | --- |
| odlet_inv_1 | 1 | 4 | 2 | 4 |
| odlet_tie | 1 | 4 | 2 | 4 |
| odlet_aoi21_1 | 3 | 6 | 4 | 8 |
| odlet_buf_2 | 3 | 6 | 1 | 8 |
| odlet_oai211_1 | 4 | 6 | 2 | 4 |
| odlet_nand4_1 | 4 | 7 | 20 | 40 |
| odlet_nor4_1 | 4 | 7 | 20 | 40 |
| odlet_inv_4 | 4 | 7 | 4 | 2,304 |
| odlet_aoi22_2 | 8 | 11 | 1,192 | 151,808 |
| odlet_psc | 3 and 7 | 11 | 120 | 23,040 |

The symmetries are the identical fingers and the mirror image. Every subproblem is kept only where both of its rows fit the width by the forward pass and its pads admit the paths, so the counts are taken at the least width of each cell. Metal1 lies on the levels of the table, each a left-to-right sequence of segments that keep M1.b. The levels from the NMOS contact level to the PMOS contact level form a stack, each M1.b from the next. The lane, the raised contacts and the top line lie closer than M1.b to a contact level, so the model keeps them apart from it sideways.

| Level | y (um) | Segments |
| --- | --- | --- |
| lane | 0.81 to 0.97 | one segment of one net in each stretch between two VSS contacts (passages, below) |
| NMOS contact | 1.05 to 1.31 | each contact, growing sideways over gates, and one free segment between two contacts |
| raised contacts | 1.18 to 1.34 | a contact that the lane passes, growing sideways at this height |
| NMOS pad | 1.52 to 1.78 | each gate pad (Metal1 at least 0.16 um wide), and one free segment in each gap between pads or beyond the end pads |
| middle 1, 2, 3 | 1.96 to 2.12, 2.30 to 2.46, 2.64 to 2.80 | the paths below |
| PMOS pad | 3.09 to 3.25 | as the NMOS pad level, with pad Metal1 at least 0.26 um wide |
| PMOS contact | 3.45 to 3.61 (contacts to 4.05) | as the NMOS contact level, and a contact may stand at the top of its Activ |
| top line | 3.88 to 4.04 | one segment of one net in each stretch between two VDD contacts |

The PMOS row is 0.72 um tall, so its contact level holds two heights. A VDD contact may stand at the top of its Activ with one Cont (3.88 to 4.04 um) and its strap rising from 3.83 um, and then it takes no room on the contact level, whose line at 3.45 to 3.61 um passes under it 0.22 um clear. Two contacts of one net are joined on the contact level over the gates between them and over every contact at the top between them (a bridge), as in odlet_nand4_1, whose PMOS row holds Y's line under the middle VDD contact. A finger must be at least 0.68 um wide for the top contact to clear the line by M1.b, and the NMOS row (0.50 um, its VSS contact at the bottom and its pads above) has no room for a line between them, so no VSS contact is offered the far end.

Every vertical crossing between two levels lies inside a segment of its net on both levels. A free segment of a pad level reaches the contact level of its row through at most two vertical ties, so a net can pass over an NMOS contact or under a PMOS contact through the pad strip. A path joins a place of the NMOS pad strip to a place of the PMOS pad strip: a pad to a pad of the same input, or the free segment of one gap to that of another, for a net that joins diffusion. The paths pair the places by their order, not by their position, so each place holds the end of one path at most, two paths whose ends stand in opposite orders in the two strips are never both drawn, and every input crosses on at least one path. Rows may therefore hold different gate counts of one input, and its other gates in one row join by merged bars or by drops to the lane. Where an input has as many pads in one row as in the other, its k-th pads pair. A path is offered only where every other input whose pads in one strip all lie on one side of its end has a pad on that side in the other strip. A net that drives gates and also joins diffusion (the inner net of a buffer, or HI and LO of odlet_tie) reaches its pad through a free segment of the pad level that carries its net and touches the pad instead of keeping M1.b from it. In odlet_tie, for example, LO leaves its NMOS contact by a tie, crosses the middle in the gap right of the pads and touches its PMOS pad, and HI does the same in the gap left of them. A path crosses every level boundary once and may jog sideways on each middle level. The left-to-right order of the paths is therefore the same at every height, and the routing is planar through linear constraints alone.

### Passages

A contact leaves its row only towards where its net is used. VSS and VDD contacts run straight to their rails, a contact of a net that crosses the middle leaves towards the pad strip, and a net used in its own row only (not a gate, not a port, n2 of odlet_oai211_1) never enters the pad strip. A net passes a contact of another net on the side away from where that contact leaves. Over a VSS contact it passes through the NMOS pad strip and under a VDD contact on the PMOS contact level, as above. Under any other NMOS contact it passes on the lane, and over any other PMOS contact on the top line.

Each row is cut into stretches by its supply contacts, because every VSS contact cuts the lane and every VDD contact, at the top of its Activ or not, cuts the top line. A stretch holds at most one far segment (lane or top line), of a net with two or more contacts there. Every contact and free segment of the stretch lies left of the segment, under or over it, or right of it, in that order, and one beside it keeps M1.b from it sideways. On the NMOS contact level that is the whole segment of the contact, and a free segment that the lane passes is left out, because the contact level lies 0.08 um above the lane.

- A contact of the segment's net joins it: an NMOS contact's Metal1 runs down to the lane, and a PMOS contact's full column or a contact at the top of its Activ overlaps the top line.
- An NMOS contact of another net is raised: one Cont at 1.18 to 1.34 um, with its Metal1 exactly that tall and its endcaps to the left and right, 0.21 um over the lane and M1.b under the pad Metal1 (from 1.52 um). It may grow sideways at that height, over gates, and it must rise through a tie of its own net from the pad strip, so it is never bridged on the contact level, and a contact of a net used in its own row only is never raised.
- A PMOS contact of another net is lowered: one Cont at 3.46 to 3.62 um, Metal1 3.41 to 3.67 um, 0.21 um under the top line. It joins the contact level as any other contact.
- A PMOS contact other than VDD may stand at the top of its Activ only where a top line of its own net joins it, and a bridge of another net then passes under it, as under a VDD contact at the top.
- A drop joins the pad of a gate beside an uncontacted NMOS node to the lane: Metal1 0.16 um wide from the pad down, M1.b from the contacts on either side, with the contact level of that gap left free. Drops are offered to nets with several gates in a row and to nets that join diffusion.

odlet_oai211_1 needs the lane: its NMOS node n2, between the A1/A2 pair and B1, lies on both sides of Y in every order. In the solved row VSS [C1] (n1) [B1] n2 [A1] Y [A2] n2, n2 runs on the lane under the raised Y contact, whose Metal1 grows right to the tie that takes Y up between the A1 and A2 pads. In the PMOS row VDD [C1] Y [B1] VDD [A1] (p1) [A2] Y, Y's two contacts join on the contact level under the middle VDD contact at the top. A drawing of the cell outside the model (`tests/cases/odlet_oai211_1_drawing.py`) is 6 sites wide as well, and passes the kit's DRC with its maximal rule set, LVS against the schematic and abutment between two taps (signoff's drc, lvs and abutment on a configuration of that drawing and odlet_tap, one run in the session that added the passages). It needed the raised contact's Metal1 to grow sideways at its own height and the PMOS pads to come within 0.36 um of the cell edge, and the model was given both.

odlet_aoi22_2 at drive 2 needs both passages. In its solved rows, NMOS VSS [A2] (n1_1) [A1] Y [A1] (n1_2) [A2] VSS [B2] (n2_1) [B1] Y [B1] (n2_2) [B2] VSS and PMOS p1 [A2] VDD [A2] p1 [A1] VDD [A1] p1 [B2] Y [B2] p1 [B1] Y [B1] p1, A2 and B2 each join by two drops and a lane under the raised Y contact of their half, the two lanes parted by the middle VSS contact. p1 runs on the top line over the two lowered Y contacts and the p1 contact between them, which stands at the top, and Y's two PMOS contacts join under it on the contact level. A drawing of the cell outside the model in the same rows (`tests/cases/odlet_aoi22_2_drawing.py`) is 11 sites wide as well and passes the kit's DRC, LVS and abutment between two taps (one signoff run in the session that added the cell).

The connectivity of every net that joins diffusion, and of every net with several gates in a row, is a flow from its first contact (or its first pad where it has no contact) through ties, paths, bridges, touched pads, merged bars, far segments and drops, and every contact and every gate of the net must be reached, with a pad or without one. Each outer band must keep room between two straps for a contacted island 0.30 um wide with M1.b on both sides.

Every signal pin needs a crossing 0.22 um wide, centred on a Metal2 track, whose drawn height covers the Via1 landing of an access track: track 3 on a tie of an NMOS pad gap, track 4 between the NMOS pad level and the first middle level, track 6 between the second and third middle levels, track 7 between the third middle level and the PMOS pad level, and track 8 on a tie of a PMOS pad gap.

At the least width the subproblems are taken in the order fewest breaks, then shortest rows, then fewest runs that need a path of their own, then fewest pairs of inputs whose first gates stand in opposite orders in the two rows, and the first feasible one is kept. CP-SAT then finds the fewest pieces (free segments, ties, optional paths, pads, contacts at the top of the PMOS Activ, pads off their gates, far segments and drops) and proves that number least, and with those choices fixed it finds the shortest Metal1 and GatPoly bars, with the stretch of every segment and the wide access landings, and proves them shortest. A contact with one Cont and a pad off its gate are therefore used only where they save a piece or a site. An unknown result or a hit limit at any step ends `odlet gen` and `odlet solve` with a message and a non-zero exit, and nothing is written.

The proof of one site less holds within these limits of the model, and a layout outside them may be narrower:

- Metal1 inside the cell lies on the levels of the table at their fixed heights, with vertical crossings between levels of the stack, ties from the raised height and drops from the lane, and Metal2 carries only the VSUB and VNW rails;
- each level is one left-to-right sequence of segments, with one free segment between two contacts or two pads and at most two ties from each pad gap;
- the contact levels hold one line height; a contact stands at the top of the PMOS row's Activ only as a VDD contact or where a top line of its net joins it, a line passes it only as a bridge between two contacts of one net, and the NMOS row has one line height;
- one far segment of one net in each stretch between two supply contacts, under or over the contacts between its ends, with contacts of other nets raised or lowered, and the NMOS contact level free beside the lane;
- drops only over uncontacted NMOS nodes, from the pad of a gate beside the node; nothing rises from a PMOS pad to the top line;
- a net used in its own row only joins by bridges and far segments, never through the pad strip;
- paths of other nets than inputs from the free segment of a gap to that of a gap, one path end in each place, and paths that cross each level boundary once and never turn back downwards; an input with as many pads in both rows pairs its k-th pads;
- inputs only on their pads, paths, merged bars, drops and the lane, never on a contact level;
- each gate has one pad, in its row's pad strip, on a GatPoly bar that carries no other gate, and a free segment beside a gate without a pad never carries that gate's net;
- VSS and VDD contacts run straight to their rails, and band islands sit on the outer bands only;
- band islands on the outer bands only, so a ring longer than its islands can serve under LU.d and LU.d1 (from 18 sites) is refused (Ring contacts);
- access points only on the crossings and ties named above.

At the least width the first feasible order pair in the rank is kept, so the shortest Metal1 is proved for that pair and its topology, not across all pairs.

The solve of each logic cell with each back end, from one solve for each cell and back end through the call that `odlet solve` makes, each pinned to a core of its own (taskset) of the eight-core development machine, up to nine at a time, in the session that added odlet_aoi22_2. No width changed with the passages, the pairing of pads by order, the pads nearer the cell edge and the count of the topology alone, and every logic cell got a new layout.

| Cell | Sites | Proof of one site less | CP-SAT deterministic time | CP-SAT wall time (s) | z3 resource count | z3 wall time (s) |
| --- | --- | --- | --- | --- | --- | --- |
| odlet_inv_1 | 4 | no order pair fits 3 sites | 0.005 | 0.13 | 158,191 | 0.41 |
| odlet_tie | 4 | no order pair fits 3 sites | 0.013 | 0.16 | 193,771 | 0.53 |
| odlet_aoi21_1 | 6 | no order pair fits 5 sites | 0.015 | 0.37 | 761,021 | 1.56 |
| odlet_buf_2 | 6 | no order pair fits 5 sites | 0.263 | 2.00 | 12,079,686 | 14.39 |
| odlet_oai211_1 | 6 | no order pair fits 5 sites | 0.008 | 0.27 | 891,459 | 2.28 |
| odlet_nand4_1 | 7 | no order pair fits 6 sites | 0.075 | 1.12 | 991,061 | 2.97 |
| odlet_nor4_1 | 7 | no order pair fits 6 sites | 0.020 | 0.47 | 1,214,849 | 2.25 |
| odlet_inv_4 | 7 | no order pair fits 6 sites | 1.112 | 9.08 | 21,011,363 | 26.23 |
| odlet_aoi22_2 | 11 | no order pair fits 10 sites | 2.643 | 30.61 | 81,759,416 | 135.69 |
| odlet_psc | 11 | no order pair fits 10 sites | 17.663 | 41.80 | 60,623,341 | 59.96 |

The row of odlet_psc comes from the session that added it, from one solve with each back end pinned to a core of its own. Its search finds the first order pair in 0.1 units, and the proof of the fewest pieces takes 17.5 of the 20 units of its run, because the six merged gates of mid and the long gates leave many topologies of equal count. The counts with and without the symmetries come from the same session (`CellModel.subproblems` at the least width, with `symmetry=False` for the second). Without the symmetry between whole copies alone, odlet_aoi22_2 has 4,744 subproblems at 11 sites, because its NMOS row has 928 orders instead of 232. Its solve spends about 14 s of Python in pairing the row orders and most of the rest in CP-SAT's two optimisation steps, and z3 needs most of its resources to find a layout for the first order pair at 11 sites. The one-height model needed 27 to 29 million z3 resources for odlet_nand4_1 and odlet_nor4_1, most of it to refute 20 order pairs at 7 sites.

The deterministic time is the sum over every CP-SAT run of the solve: the refutations, the search at the least width and the two optimisation steps. The rest of the command's time is Python building the models. At every width in the table, one site less is refused by the forward pass before any solver runs (no row order of one of the rows fits), so both back ends share that part of the proof and differ in the layout they find at the width. `tests/test_model.py` keeps cases where the solvers themselves refute every order pair: odlet_nor4_1 at 7 sites with one height and pads over their gates is infeasible in all 20 pairs, and odlet_aoi21_1 with every contact at Cnt.f as well finds no layout up to 8 sites.

The model is built once as a solver-neutral description (`odlet/description.py`): integer variables with bounds, linear constraints that may hold only under some literals, clauses and an objective. The CP-SAT back end finds the least width and the shortest Metal1, as above. The z3 back end (QF_LIA) decides each width with the same subproblems and no objective, so it gives a second decision of every least width. Its work limit is z3's resource count (rlimit), 6,000,000 for each unit of CP-SAT deterministic time given by `--timeout`, never seconds, and an unknown result or a hit limit is a failure with a message. The rate was 2,000,000 until odlet_aoi22_2, whose first order pair at 11 sites took z3 77 to 82 million in four runs, and it was raised so that the default limit of a run, 120 million (`--timeout 20`), leaves half as much again. z3's count of one decision varies between runs of the same model (2.7 to 12.1 million for odlet_buf_2 in twelve runs of the model of the session that added the passages), so the limit is set well above the counts seen. `odlet prove` solves every committed cell again with z3 and fails when a width differs from the committed layout source, and `make check` runs it. CP-SAT's width is checked by signoff's rebuilt check, which compares the re-solved layout sources. The resource count covers every run of the solve.

### Ring contacts

The inner bands reach the islands of the outer bands only through the ring sides at the cell edges, and odlet_tap's ties stop inside its edges, so a cell must keep LU.d and LU.d1 (6.00 um of tie Activ beyond a Cont, along the Activ) with its own Cont alone, whatever stands beside it. The farthest tie Activ is the far edge of an inner band, between the paths round the two sides to the first and the last Cont of the outer band. The model counts a path as its horizontal and vertical runs inside the Activ, and takes the first Cont of an island to start at most 0.23 um inside the island, because the Cont are centred on it. For a cell W wide whose first island starts a from its left edge and whose last island ends b from its right edge, the farthest point then lies at most (W + a + b) / 2 + 1.59 um from a p+ Cont and (W + a + b) / 2 + 1.81 um from an n+ Cont (1.64 and 1.86 um from the far edge of the inner band to the near edge of the Cont, less 0.05 um, which is 0.14 um that a path saves inside each side less 0.23 um by which each end Cont may stand inside its island, over two), so a cell of up to 17 sites can keep the limit with islands 0.09 um from both edges.

The bound enters the model lazily. A cell is solved without it, and only where the layout breaks it is the cell solved again with it, which adds the choice of the first and the last island in each band and the bound on their sum. A layout that keeps the bound is also the one found with it, and an order pair infeasible without the bound is infeasible with it, so the proof of one site less is unchanged. No built cell breaks it: adding it to every model changed the layouts of odlet_inv_4, odlet_nand4_1 and odlet_aoi22_2 for nothing and pushed odlet_psc's proof of the fewest pieces past its work limit. A ring wider than 17 sites is refused with a message, because contacts on an inner band, or an inner side of the cell's own, are not built (`project:model:inner_band` in `signoff/pending`). The spacing check measures the same distance on the built GDS (Spacing check).

`odlet solve NAME --timeout N` prints both rows (gates in brackets, uncontacted nodes in parentheses, breaks as bars), the contacts at the top and the pads off their gates, the segments of every level, the crossings between levels and the access points. `--timeout` is CP-SAT's deterministic time for each run, never seconds, `--sites N` solves one width only, and `--solver z3` decides the widths with z3.

## Spacing check

`odlet spacing [GDS ...]` reads each built GDS with klayout.db, never the model, and recomputes from the shapes every rule of `odlet/rules.py` on the layers that the solver places (Activ, GatPoly, Cont, Metal1, Via1, pSD and NWell): widths, spaces (Euclidean, as the kit's deck measures them), exact Cont and Via1 sizes, enclosures, the gate endcap and the Cont to gate and Cont to Activ spaces, and Metal1 area. Because a lone cell's ring sides close only in a row, these rules are judged on the cell placed between two copies of itself, and only markers on the middle copy count. It also checks the template's fixed edges (rails, bands, NWell, pSD, Metal2 only in the VSUB and VNW rails, and every shape inside the cell's boundary), the tap's ties (Act.b and NW.e inside its edges) and the pins: every signal pin covers an access point on tracks 3 to 9 of a Metal2 track, with its whole Via1 landing inside the pin's Metal1, clear of other nets by M1.b, and its Metal2 landing clear of the VSUB and VNW rails by Mn.b. Every contacted source or drain column and every band island must hold as many Cont as fit it (CNT_COUNT), counted where the Activ less Cnt.c and the Metal1 less its endcap both cover the line of contacts, because a lost Cont leaves the node joined and extraction gives cells no contact resistance, so neither LVS nor the Liberty would show it. Every band island (the Metal1 over an outer band that carries the band's Cont) must hold as many Via1 to its Metal2 rail as fit along it with the V1.c1 endcaps (VIA_COUNT), because an island without its Via1 still reaches its rail through the ring Activ and the other islands. The lane, the top line, raised and lowered contacts and drops are Metal1 and Cont like any other and are judged by the same rules. A contact column beside a step in the Activ is counted against the narrower finger, because a Cont where only the wider one reaches would leave the Activ.

The check also measures LU.d (n+ ties, Activ in NWell without pSD) and LU.d1 (p+ ties, Activ in pSD outside NWell) on the cell alone, with its own Cont only. A breadth-first pass along the lines of a 10 nm grid inside the tie Activ, from the points under a Cont, gives the farthest tie Activ from a Cont, and a figure over 6.00 um is a violation at that point. The path runs along grid lines (a Manhattan path), which is never shorter than the Euclidean path inside the Activ. A tie without a Cont, or a piece of tie Activ that reaches none, ends the check with a message. `odlet spacing --ties` prints the figures.

| Cell | p+ (um) | n+ (um) |
| --- | --- | --- |
| odlet_inv_1 | 2.840 | 3.060 |
| odlet_tie | 2.840 | 3.060 |
| odlet_aoi21_1 | 3.630 | 3.220 |
| odlet_buf_2 | 3.340 | 3.560 |
| odlet_oai211_1 | 3.290 | 3.555 |
| odlet_nand4_1 | 3.600 | 4.085 |
| odlet_nor4_1 | 3.865 | 3.820 |
| odlet_inv_4 | 3.950 | 3.795 |
| odlet_aoi22_2 | 4.880 | 4.425 |
| odlet_psc | 4.540 | 4.745 |
| odlet_fill_1 | 1.800 | 2.020 |
| odlet_tap | 0.470 | 0.320 |

In every logic cell the farthest point lies on the far edge of an inner band (y = 2.17 um for p+ and 2.65 um for n+). The figures come from `odlet spacing --ties` on the committed cells in the session that added odlet_psc, and the bound of the model (Ring contacts), computed from each solved layout in the same session, lies 0.09 to 0.18 um above them.

It prints one line for each violation with the rule's name, the cell and the place in um, and then `CELL = N` for each cell. signoff runs it as the bench `spacing`, and the rows `spacing_CELL` of `signoff/odlet.toml` hold every cell to zero. A missing GDS, a GDS without the cell, or a netlist from signoff that does not hold the cell ends it with a non-zero exit. It checks the twelve built cells in 2.2 s, and every cell passes (one run on the development machine, in the session that added odlet_psc).

## Characterisation

Every cell is characterised in ngspice on the netlist that `signoff extract` writes (`build/extracted/NAME.spice`), with the kit's models at each corner of `signoff/odlet.limits.toml`. VNW is held at VDD and VSUB at 0 V.

| Corner | Process | VDD (V) | Temperature (C) |
| --- | --- | --- | --- |
| typ | tt | 1.20 | 25 |
| slow | ss | 1.08 | 125 |

The tables use the kit's index points (input slews of 18.6 ps to 2.5074 ns, loads of 1 fF to 300 fF), delays at 50% of VDD and slews from 20% to 80%, with a straight input ramp. The transients of one cell at one corner run in two ngspice processes, one after the other, each with one thread. The first runs the fastest slew with every arc and side state at every load as a copy of the cell, all driven by the same ramp in one transient, each copy with its own supply and input ammeters. It gives the input capacitance and, for each input, the slowest side state of each timing table, judged by that table's figure summed over the seven loads. The second steps through the other six slews inside its deck with those side states alone, so the models load once more. odlet_aoi22_2, with three side states for each input, needs two of them for A1 and for A2 and one for B1 and for B2, so it runs 48 pairs of arc and slew against the 84 that every state at every slew would take. The step limit of every transient is 10 ps. A limit that grew with the input ramp (to 50 ps) ran three times as fast but moved the output slews at 1 fF by up to 10%, because the measures interpolate between time points on fast output edges. The leakage states are copies of the cell in a second, short deck that runs one operating point, because in the transients they only enlarge the matrix. The processes run in parallel up to the cores that the process may use.

| Figure | Definition |
| --- | --- |
| cell_rise, cell_fall | input at 50% to output at 50% |
| rise_transition, fall_transition | output from 20% to 80% |
| rise_power, fall_power | VDD charge over 19.5 ns after the input edge, times VDD, less leakage and, for a rising output, the load's C VDD^2 (pJ) |
| capacitance | input charge over the swing at the fastest slew, the mean over every side state and the seven loads |
| leakage_power | power from VDD, VNW and every input held high, for each input state; the cell figure is the worst state, and a cell without inputs has only the cell figure |

A delay arc with no `when` stands for every side state, so each of its four timing tables takes the side state that is slowest for that table, judged at the fastest slew, and each energy table takes the state of its edge's delay. The tables of one arc can come from different states. From A1 of odlet_aoi22_2 the output rises slowest with B1 high and B2 low, and falls slowest with both low, where both B PMOS are on and hang the node between the two pairs on Y. Its fall transition is again slowest with B1 high and B2 low. `tests/test_char_side_states.py` simulates every side state of A1 and A2 of odlet_aoi22_2 and of B1 and C1 of odlet_oai211_1 at 18.6 ps and 1 fF in a deck of its own, and holds each of the four tables to the slowest state within 5% or 2 ps at both corners. The Verilog specify delays are the typ table's at 18.6 ps and 23.4 fF, rounded to 1 ps. `make` writes the views into `build/char`, and `make views` copies them over the committed ones.

Each cell beside its nearest kit cell at typ, 18.6 ps input slew and 23.4 fF load, as odlet and kit figures with their ratio. The figures come from `odlet compare`, run on the committed typ Liberty files (written by `make char` on the committed layouts) and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. For a cell with several inputs each figure is the slowest arc on both sides, and the capacitance is the largest input's. The kit scales its load grid with the drive (the second load of sg13g2_inv_4 is 93.6 fF and of sg13g2_buf_2 46.8 fF), so its figures at 23.4 fF are interpolated linearly in load between its two grid points, as a timing tool reads the table.

| Cell | Kit cell | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| odlet_inv_1 | sg13g2_inv_1 | 120.2 / 84.9 (1.42) | 96.5 / 72.1 (1.34) | 153.7 / 100.9 (1.52) | 113.5 / 75.1 (1.51) | 2.5 / 2.9 (0.88) |
| odlet_nand4_1 | sg13g2_nand4_1 | 134.6 / 100.1 (1.34) | 362.5 / 260.9 (1.39) | 172.7 / 119.3 (1.45) | 425.5 / 283.6 (1.50) | 2.8 / 3.0 (0.94) |
| odlet_nor4_1 | sg13g2_nor4_1 | 553.1 / 382.6 (1.45) | 112.2 / 84.2 (1.33) | 679.8 / 441.7 (1.54) | 131.9 / 91.0 (1.45) | 3.1 / 3.0 (1.02) |
| odlet_aoi21_1 | sg13g2_a21oi_1 | 255.8 / 186.5 (1.37) | 185.7 / 138.2 (1.34) | 320.6 / 217.5 (1.47) | 220.2 / 149.8 (1.47) | 2.8 / 3.0 (0.92) |
| odlet_inv_4 | sg13g2_inv_4 | 41.6 / 33.1 (1.26) | 35.1 / 29.8 (1.18) | 42.7 / 31.3 (1.37) | 31.4 / 23.9 (1.31) | 8.3 / 11.2 (0.74) |
| odlet_buf_2 | sg13g2_buf_2 | 104.0 / 90.4 (1.15) | 104.1 / 91.1 (1.14) | 82.1 / 58.5 (1.40) | 65.4 / 48.1 (1.36) | 2.7 / 2.6 (1.03) |
| odlet_oai211_1 | sg13g2_o21ai_1 | 260.2 / 223.6 (1.16) | 281.7 / 141.4 (1.99) | 326.8 / 261.8 (1.25) | 328.6 / 151.7 (2.17) | 2.9 / 3.4 (0.86) |
| odlet_aoi22_2 | sg13g2_a22oi_1 | 167.6 / 192.2 (0.87) | 121.3 / 143.4 (0.85) | 188.3 / 231.2 (0.81) | 134.9 / 155.8 (0.87) | 6.0 / 3.1 (1.92) |
| odlet_psc | sg13g2_buf_1 | 65.6 / 115.3 (0.57) | 524.4 / 107.9 (4.86) | 33.2 / 103.6 (0.32) | 268.8 / 79.8 (3.37) | 5.2 / 2.3 (2.29) |

The worst leakage at typ is 52.4 pW for odlet_inv_1, 209.5 pW for odlet_nand4_1, 90.7 pW for odlet_nor4_1, 91.1 pW for odlet_aoi21_1, 209.5 pW for odlet_inv_4, 127.4 pW for odlet_buf_2, 168.2 pW for odlet_oai211_1, 259.5 pW for odlet_aoi22_2 and 432.3 pW for odlet_psc, against 251.9 pW for sg13g2_inv_4, 181.5 pW for sg13g2_buf_2, 126.6 pW for sg13g2_o21ai_1, 138.9 pW for sg13g2_a22oi_1 and 110.3 pW for sg13g2_buf_1 (`cell_leakage_power` of the same files). odlet_tie has no inputs and no arcs, so its Liberty holds only its pins' functions and one leakage figure without a `when`: 25.0 pW at typ, against 58.1 pW for sg13g2_tiehi and 57.8 pW for sg13g2_tielo. Both its devices sit at zero drain-source voltage, so the figure is mostly gate leakage. signoff's arcs check notes that it has no Liberty arc to simulate, so `tests/test_tie.py` compares it at both corners with the supply current of a second simulation, a transient started from the wrong state and averaged over its last millisecond, within 20%.

The delays and slews of odlet_inv_1, odlet_nand4_1, odlet_nor4_1 and odlet_aoi21_1 are 1.33 to 1.54 times the kit's and follow the narrower devices (0.68 and 0.64 of the kit's widths). odlet_inv_4 is 1.18 to 1.37 times sg13g2_inv_4 with 0.74 of its input capacitance. odlet_buf_2 delays are 1.15 and 1.14 times sg13g2_buf_2's, and its slews 1.40 and 1.36 times, because its output stage has 0.68 and 0.64 of the kit's widths. odlet_oai211_1 rises 1.16 times as late as sg13g2_o21ai_1 but falls 1.99 times as late, with 2.17 times its fall slew, because its pull-down is a stack of three narrower devices against the kit cell's two. odlet_aoi22_2, at drive 2 against the kit's drive 1, has 0.81 to 0.87 of sg13g2_a22oi_1's delays and slews and 1.92 times its input capacitance. odlet_psc is skewed on purpose. Its output rises 0.57 times as late as sg13g2_buf_1's, through the wide off-state devices, and falls 4.86 times as late, through the long on-state ones, so a high pulse of 18.6 ps edges into 23.4 fF widens by about 459 ps in each cell at typ. Its worst leakage is 3.9 times sg13g2_buf_1's, most of it through the 4 um PMOS, which is off with its full VDD across it while A is low, and its input capacitance is the 1 um MN0 and the 0.5 by 0.5 um MP0.

The switching threshold of odlet_psc is checked by hand in `tests/test_psc_threshold.py`. A DC sweep of A on the extracted netlist gives a threshold of 505.5 mV at typ and 464.1 mV at slow, 94.5 and 75.9 mV under half of VDD. The square-law threshold of the first inverter, with Vt and k' of each device fitted from two saturation currents of a lone kit device in a second ngspice run (Vtn 0.398 V and k'n 162 uA/V2 at 0.13 um, and -0.325 V and 80 uA/V2 for the PMOS at 0.5 um, at typ), gives 105.4 and 88.2 mV under half of VDD, 0.90 and 0.86 of the sweep's skew (one run of the test in the session that added odlet_psc). The test fails where the two disagree in sign or by more than a factor of 2.

With the layouts re-solved for the passages and the count of the topology alone, no delay or slew of the earlier cells moved by more than 1.6% (odlet_nand4_1's fall, 356.9 to 362.5 ps), and the largest input capacitance of odlet_aoi21_1 fell from 3.0 to 2.8 fF.

## Block

`make block` places and routes the detector fragment with OpenROAD and merges it with the cells' GDS. The netlist `block/detector.v` is written by hand. It contains four chains of four odlet_psc in series, each headed by odlet_aoi21_1, merged through odlet_nor4_1 and odlet_nand4_1. The NAND4 is the next level of the OR tree, and its three other inputs are held high by odlet_tie. A low seed (`seed_n[i]`) starts a high pulse in one chain, the odlet_psc stages stretch it, and `kill` holds the chains low. odlet_inv_1, odlet_buf_2 and odlet_inv_4 drive the output `hit`, which is asserted high while any chain carries a pulse. The odlet_inv_1 stands first in that path because it turns the NAND4's high output into the low `hit_n` that the buffer and odlet_inv_4 take, so that `hit` has the polarity of the chains it reports. The test-pulse path starts at odlet_oai211_1, which gives a high request when `tp_n` is low and `kill` is not (its B1 and C1 inputs, the other quarters' requests, are held high by odlet_tie), and odlet_aoi22_2 at drive 2 carries the request low into the A1 input of all four chain heads (its second pair, a neighbouring quarter's test pulse, is held low by odlet_tie). `block/uses.py` checks before and after the flow that the netlist and the routed block use every row cell of `signoff/odlet.toml`.

| Item | Value |
| --- | --- |
| rows | 6 rows of 80 sites (38.40 by 30.24 um), flipped in alternation, in a die of 48.00 by 50.40 um |
| logic cells | 28: 16 odlet_psc, 4 odlet_aoi21_1, odlet_oai211_1, odlet_aoi22_2, odlet_nor4_1, odlet_nand4_1, odlet_tie, odlet_inv_1, odlet_buf_2, odlet_inv_4 |
| taps | 24 odlet_tap, in columns at x = 0, 15.36, 30.72 and 37.44 um of every row |
| VDD and VSS straps | three pairs, from x = 6.80, 22.16 and 33.20 um of every row |
| fill | 180 odlet_fill_1, one in every open site |
| utilisation | 52% of the core by the logic cells (`initialize_floorplan`), 62% with the taps (`report_design_area` before fill) |
| routing | Metal2 to Metal5, 551 um of signal wire, no violation left by the detailed router |

The figures come from one `make block` in the session that added odlet_psc, which took 8.7 s on two cores, and signoff's routed check passed DRC and LVS on its merged GDS. The 16 odlet_psc of 11 sites each do not fit four rows of 64 sites, so the block has six rows of 80. The tap pitch stays at 32 sites, because every cell, odlet_psc included, meets the kit's LU.d limit with its own ring contacts.

The flow (`block/flow.tcl`, with the procedures of `block/rows.tcl` and `block/straps.tcl`) reads the kit's technology LEF, `lef/odlet_site.lef` and every cell's LEF and typ Liberty. Tracks are Metal1 and Metal3 at 0.42 um and Metal2 and Metal4 at 0.48 um from 0.24 um. The taps are placed with odb before placement, in the orientation of their row, and the flow refuses a tap in MY or R180. After detailed placement `filler_placement` puts odlet_fill_1 into every gap, and the flow refuses a row with a site left open or two cells overlapping, because a gap leaves the rings open and cuts the Metal2 rails. OpenROAD runs with one thread, and the detailed router with seed 1.

| Net | Cell rail | Joined by |
| --- | --- | --- |
| VDD | Metal1, top edge of each cell | pdngen: Metal1 followpins and Metal4 straps 0.80 um wide (`POWER_STRAP_WIDTH`), with two cuts in each via stack, and a block pin on the straps |
| VSS | Metal1, bottom edge | the same, 1.12 um right of each VDD strap |
| VNW | Metal2, 4.41 to 4.65 um | the taps' via stacks to Metal4 pads, and a Metal4 strap 0.20 um wide over the VNW pads of each tap column, drawn with odb after pdngen, with a block pin |
| VSUB | Metal2, 0.39 to 0.63 um | the same over the VSUB pads |

The tap columns and the VDD and VSS straps are placed by one rule, so that no VDD or VSS strap lies over a tap's pads at any row length. A strap over a VSUB or VNW pad would join its net to that pad's net through the tap's via stack, which `check_power_grid` does not see.

- Tap columns stand at the left end of every row, every tap pitch (`BLOCK_TAP_PITCH` sites) after it while a whole tap fits before the right end, and at the right end.
- One VDD and VSS strap pair (2.72 um across) is centred in every gap between two neighbouring tap columns that holds it with one site (0.48 um) clear of both taps. A narrower gap gets no pair, and the flow stops if no gap holds one.

`check_power_grid` runs on all four nets before routing, and a failure stops the flow. The flow's strap check requires every tap's VSUB and VNW pads to lie under a strap of their own net, and refuses a strap of any other net, VDD and VSS included, that overlaps a pad or comes closer than the Metal4 space. It stops the flow with a message that names the tap, the pad and the strap. Signals route on Metal2 to Metal5, because the Metal2 rails of every cell block vertical Metal2 across a row. `block/merge.py` reads the routed DEF with KLayout, with the kit's layer map, takes each cell from its built GDS, and writes the block's GDS. It fails on a missing DEF and on a cell with no GDS. The flow also draws the block into a PNG beside its GDS.

### Another netlist

`make place` runs the same flow on any netlist of odlet cells. Its variables default to the detector's values.

| Variable | Default | Meaning |
| --- | --- | --- |
| BLOCK_NETLIST | block/detector.v | structural Verilog of odlet cells |
| BLOCK_TOP | detector | top module |
| BLOCK_ROWS | 6 | number of rows |
| BLOCK_ROW_SITES | 80 | row length in sites of 0.48 um |
| BLOCK_TAP_PITCH | 32 | sites from one tap column to the next |
| BLOCK_OUT | build/block | folder of the results |

For example, `make place BLOCK_NETLIST=tests/cases/wide_rows.v BLOCK_TOP=wide_rows BLOCK_ROWS=2 BLOCK_ROW_SITES=240 BLOCK_OUT=build/wide` writes `build/wide/wide_rows.odb`, `.def`, `.gds` and `.png`. The die leaves ten sites and two rows of margin around the rows for the pins, and the placement density is 0.70. `make block` is `make place` with the defaults and the two use checks of `block/uses.py`.

## Use

On a fresh machine of this project's kind, from a clone:

    make          # builds, extracts and characterises every committed cell into build/
    make check    # also solves every cell again with CP-SAT and z3, builds the block, runs the tests and signoff run

`make` installs odlet into `build/venv` with its command, so `build/venv/bin/odlet` (or `odlet` with `build/venv/bin` on PATH) runs the commands below. One cell is generated with `odlet gen`, for example `odlet gen nand --inputs 4 --drive 1`, `odlet gen aoi --groups 2,1 --drive 1`, `odlet gen aoi --groups 2,2 --drive 2`, `odlet gen oai --groups 2,1,1 --drive 1`, `odlet gen inv --drive 4`, `odlet gen buf --drive 2` or `odlet gen psc --wp-off 4 --wn-on 0.5 --l-on 0.5`, which write `cells/odlet_nand4_1/`, `cells/odlet_aoi21_1/`, `cells/odlet_aoi22_2/`, `cells/odlet_oai211_1/`, `cells/odlet_inv_4/`, `cells/odlet_buf_2/` and `cells/odlet_psc/`. The psc's sizes and their defaults are in Cells, and a psc size given to another family is refused. A drive or a set of groups that is not built (inv at drives other than 1 and 4, buf other than 2, aoi 2,1 other than drive 1 and 2,2 other than drive 2, oai other than 2,1,1 at drive 1) is refused with one line. `odlet solve odlet_nor4_1` prints the solved rows and Metal1 without writing anything, `odlet prove` checks every committed width again with z3, and `odlet spacing` recomputes the rule table from the built GDS. `odlet picture build/gds/odlet_nor4_1.gds nor4.png` draws a built cell with the kit's layer colours, and `odlet compare` prints the table of Characterisation beside the kit's cells. A device width that no whole number of fingers can make is refused with the nearest widths that can be built, and a work limit (`--timeout`) that is not a positive number is refused before any solver runs. An infeasible model, an unknown result or a hit work limit ends with a message and a non-zero exit, and nothing is written.

## Budget

CI must end within 60 minutes on a machine of two cores. `make budget` runs `make clean` and then each stage of `make check` on its own, and prints its time. `make bench-char` prints the characterisation time of every cell and corner and the ratio against one plain ngspice run for each table point, both measured in the same session.

| Stage | Seconds on two cores |
| --- | --- |
| build (GDS and LEF) | 4.4 |
| extract | 3.7 |
| char (two corners, one worker each) | 1442.1 |
| resolve (CP-SAT) | 188.4 |
| prove (z3) | 247.5 |
| block (placement to GDS and picture) | 9.7 |
| test | 441.1 |
| signoff | 144.7 |
| all | 2481.7 |

The times come from one run of `taskset -c 2,3 make budget` on a copy of the commit that took odlet_tie's recovery from a transient of 2 ns steps, with twelve cells, and its signoff run ended in SIGNOFF PASS. In the same session `.ci/run` on a clean clone of that commit, pinned to the two other cores 0 and 1 with an empty HOME, ended with exit 0 after 2505 s, including the install of the Python packages. On the commit that added odlet_psc the same pair of runs took 1499.5 s (`make budget`, characterisation 899.9 s) and 1397 s (`.ci/run`), on the commit that added odlet_aoi22_2 1948.0 s and 1971 s, and on the commit that added odlet_oai211_1 1563.7 s and 1582 s. Characterisation is most of the time. In one `odlet char` run with eight workers in the same session, each corner of odlet_aoi22_2 took about ten minutes, odlet_oai211_1 about five, odlet_nand4_1 and odlet_nor4_1 two and a half, and odlet_psc, with one input, about forty seconds. Every side state runs at the fastest slew only, and the other six slews run only the side states that some table takes, so odlet_aoi22_2 runs 48 of its 84 pairs of arc and slew and odlet_oai211_1 44 of 56, twelve more for each than when one state served every table of an input. The resolve and test stages, whose work hardly changed since the commit that added odlet_psc, took 2.1 and 1.9 times as long in this run, so runs of different sessions on this machine can differ by that much. In this run characterisation took 48 core-minutes and the tests 14.7, past the plan's budgets of 45 and 5, and `signoff/pending` lists both. z3's proof comes next, most of it the 80 million resources that odlet_aoi22_2 takes and the 61 million of odlet_psc, then the tests, most of them in `tests/test_model.py`, `tests/test_copies.py` and `tests/test_psc.py`.

## Tools

The project needs the sign-off command `signoff`, OpenROAD, KLayout, Magic, netgen and ngspice on PATH and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/odlet.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The Python packages (klayout, z3-solver, ortools, numpy, jinja2, pytest, and setuptools, which builds odlet's own command from `pyproject.toml`) are pinned in `requirements.txt` and installed into `build/venv` by `make`, followed by odlet itself as an editable install. Python 3.11 must be on PATH as `python3.11`.

## Repository

| Path | Contents |
| --- | --- |
| odlet/ | the Python package: rule table, families, folding, row orders, Metal1 levels, row placement, paths across the middle, passages, ring reach, constraint model and its two back ends, geometry, layout source writer, LEF, spacing check with its tie distances, characterisation, Liberty, kit comparison, pictures, command line |
| odlet/templates/ | hand-written jinja2 schematic and Verilog templates of each family |
| cells/NAME/ | committed views of each cell |
| lef/odlet_site.lef | the site |
| block/ | the detector netlist, the OpenROAD flow and its procedures, the cell-use check and the GDS merge |
| signoff/ | odlet.toml, pending, and the locked copies odlet.limits.toml and detector.limits.toml (the corners of the extracted block, which its benches will use) |
| benches/ | the vnw_lag deck, the characterisation speed bench and the stage timer of `make budget` |
| tests/ | pytest tests, tests/cases/ for inputs written here (decks and the drawings of odlet_oai211_1 and odlet_aoi22_2 among them), tests/faults/ for planted faults |
| doc/ | design_review.rst |

GDS, extracted netlists, the routed block and signoff's reports stay in `build/` and are never committed.
