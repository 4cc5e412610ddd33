Design review
=============

The plan was checked against the specification by reviewers who saw only those two documents (Design review of the architecture), and later changes to it went to a reviewer who saw only the specification, the plan and the list of changes. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its line in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - pdngen makes no via onto the VSUB and VNW Metal2 rails, so each row's VSUB and each NWell's VNW become separate nets in a routed block.
     - high
     - ``odlet_tap`` carries via stacks from both rails to Metal4 pads in its own columns (x = 0.24 and 0.72 um), and the block draws Metal4 straps over them. The Metal2 rails sit at 0.39 to 0.63 and 4.41 to 4.65 um, which leaves a 0.78 um gap for a supply landing between two rows.
     - ``make block`` draws the straps on a block of four rows and runs ``check_power_grid`` on VDD, VSS, VNW and VSUB before routing, and a failure stops the flow. signoff's routed check passes DRC and LVS on that block in ``make check``, with every transistor's body compared.
   * - A one-site cell drawn with two half sides leaves 0.18 um of Activ space (Act.b) and a pSD slot under pSD.b.
     - high
     - A one-site cell draws solid tie Activ across its width at both ring heights. ``odlet_tap`` (two sites) draws no half sides, and its ties stop Act.b and NW.e inside its edges.
     - signoff's drc and abutment on ``odlet_tap`` and ``odlet_fill_1`` in ``make check`` (every pair of row cells in every flip), and ``tests/test_spacing.py``, where ``odlet spacing`` passes three abutted fills, a row of odlet_inv_1, odlet_tap and odlet_nand4_1, and a row of odlet_tie, odlet_fill_1 and odlet_aoi21_1 between two taps.
   * - On two cores the solving, the kit's DRC, benches run twice and a fault that re-solves every cell pass 60 minutes.
     - high
     - Budgets are counted in core-minutes, benches run once through signoff, and the loose_constraint fault re-solves only the cell it binds.
     - ``make budget``, which times each stage of ``make check``. With two cells the stages took 85 s in all on two cores (README, Budget).
   * - A pin that reaches only Metal1 track 2 or 10 puts its Via1 landing closer than Mn.b to the VSUB or VNW rail and closer than M1.b to the islands.
     - medium
     - Access points are tracks 3 to 9 only, in the rule table, the model and the pin labels.
     - ``tests/test_spacing.py``: ``odlet spacing`` fails a pin that reaches only track 2 or only track 10 and passes one on track 3 or 9, with the whole Via1 landing checked against rails and islands. ``tests/test_layout.py`` checks the Via1 landing of every access point of the solved cells.
   * - At drive 1 the NMOS and PMOS are 0.68 and 0.64 of the kit's widths, so a quiet verdict at equal load follows the sizing.
     - medium
     - The noise bench also compares at equal output slew and prints the width ratio beside the verdict.
     - ``project:bench:noise``.
   * - The first block needs ``odlet_tie`` for its constant inputs and ``odlet_fill_1`` for its gaps, which were planned later.
     - medium
     - Both cells are built before the first block.
     - Both pass signoff's drc, abutment, lvs, lef and rebuilt, and odlet_tie also logic, in ``make check``. ``make block`` places odlet_tie for the NAND4's high inputs and fills every gap with odlet_fill_1, the flow's own check refuses a row with a site left open (``tests/test_block.py``), and signoff's routed check passes on the block.
   * - A finger below 0.30 um (Cnt.a plus two Cnt.c) cannot hold a contact, so the model is infeasible at every width.
     - medium
     - Folding never makes a finger below 0.30 um, and a smaller device is refused with a message that names the limit.
     - ``tests/test_folding.py`` at 0.22, 0.25 and 0.29 um. ``tests/test_psc.py``: ``--wn-on`` 0.22, 0.30, 0.55 and 0.60 and ``--wp-on`` 0.25 are refused with the limit they break (a 0.30 um NMOS finger has no room for its Cont M1.b from the pad Metal1, which needs 0.37 um), and 0.50 um is built in the committed odlet_psc, which passes signoff's drc and lvs.
   * - Inner bands contacted only through the sides break LU.d and LU.d1 from about 20 sites.
     - medium
     - Not built. The model bounds the reach of each cell's own outer islands (README, Ring contacts) and refuses a ring wider than 17 sites, and ``odlet spacing`` measures LU.d and LU.d1 on every built cell. Contacts on an inner band wait in ``project:model:inner_band``.
     - ``tests/test_psc.py``: ``odlet gen psc --wp-off 10.5`` is refused for its ring and writes nothing. ``tests/test_ties.py``: a 17-site ring passes and fails without its Cont nearest the farthest tie Activ, and an 18-site ring fails with every Cont.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise bench reports substrate current for the odlet cell alone, so a cell that injects more substrate current than the kit cell still counts as quiet.
     - medium
     - The bench copies the kit netlist with every NMOS bulk on its own 0 V source and reports its peak current and charge per edge beside the odlet VSUB figures, with the ratio.
     - ``project:bench:noise``.
   * - The set and qcrit benches would join single extracted cells with ideal wires. A chain node of about 5 fF with a 30 um route of about 5 fF gives a critical charge near half the real one.
     - high
     - The routed detector GDS is extracted with its wires, and set and qcrit run on that netlist.
     - ``project:block:extraction``, ``project:bench:set``, ``project:bench:qcrit``.
   * - A user who ties VNW to a quiet supply that rises after VDD forward-biases every PMOS source into its n-well, and signoff always simulates VNW equal to vdd.
     - high
     - The README states that VNW must never be more than 0.3 V below VDD and is powered first or with VDD. The bench ``vnw_lag`` measures the injection.
     - See the vnw_lag rows in ``signoff/odlet.toml``.
   * - An NMOS of 0.51 to 0.59 um needs two fingers below 0.30 um, and was accepted.
     - medium
     - Folding refuses a width that no whole number of fingers within the limits can make, and names the nearest widths that can be built (0.50 and 0.60 um).
     - ``tests/test_folding.py`` at 0.51, 0.55 and 0.59 um, and 0.60 um folded into two fingers of 0.30 um.

Review of the changed plan
--------------------------

The changes taken from the second review, the tap landings and the signal columns went to one more reviewer, who saw only the specification, the plan and the list of changes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With one Metal1 jog at contact height from each terminal to its net column, a Y diffusion beyond a VSS source strap in odlet_nor4_1 or odlet_inv_4 cannot reach the column. The jog must clear the strap's contact by M1.b, which needs 0.64 um of row against 0.50 um.
     - high
     - Columns with jogs are replaced by the level model. A net reaches the pad strip through ties and crosses the middle as a path in a gap between inputs, and odlet_nor4_1 joins its two NMOS Y contacts over the VSS contact between them. odlet_inv_4 still needs several gates of one input in a row.
     - ``tests/test_layout.py`` (odlet_nor4_1's Y contacts joined through the NMOS pad level) and signoff's drc and lvs on odlet_nor4_1 in ``make check``. odlet_inv_4 waits for ``project:cell:odlet_inv_4``.
   * - The vnw_lag figure depends on the input state (both PMOS junctions conduct with A low) and grows by about four orders from typ to slow.
     - medium
     - The bench runs both input states and takes the worse, at both corners, and its one limit (3 nA) is set by the slow corner, where 0.3 V gives 1.05 nA.
     - The spec row vnw_lag_0v3 in ``signoff/odlet.toml``. The bench runs on odlet_inv_1 only, and odlet_psc, whose 4 um PMOS has the widest junctions to VNW, is not measured by it yet.
   * - The vnw_lag figure at VNW = 0 V is set by the model's junction current limit, and the vertical PNP that carries the injection into VSUB is not modelled.
     - low
     - The row stays a printed stretch row and says so. The binding row is the 0.3 V one, where the junction current is far below the limit.
     - The spec row vnw_lag_full.
   * - The noise bench compares odlet's VSUB current, which includes the wire capacitance of every net to the substrate, with the kit cell's NMOS bulk current, which has none.
     - medium
     - odlet's device bulks go on a 0 V source apart from VSUB in the bench copy, and the wire term is printed on its own.
     - ``project:bench:noise``.
   * - Splitting only the kit's NMOS bulks leaves the kit's PMOS drain junction charge inside its IDD while odlet's goes to VNW, which favours odlet at light load.
     - low
     - The kit's PMOS bulks also go on their own source at vdd, and channel currents are compared.
     - ``project:bench:noise``.

The review found the extraction of the routed block (two more core-minutes, 49 minutes on two cores in all), the folding limits and the tap landings sound. It noted that the Metal4 straps over the tap pads can be at most 0.27 um wide, because the two pad centres are 0.48 um apart.

Second review of the architecture
---------------------------------

These are the findings of the second turn of Design review of the architecture: 12, 13 and 17, which the central cells answer, and 9, 10, 11, 14 and 15, which the first block answers.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_nand4_1 and odlet_nor4_1 need 8 sites by hand count, because a drain that rises between two pads needs 0.52 um between their pad metal.
     - medium
     - The model chooses the pad metal (at least 0.16 um wide in the NMOS pad strip and 0.26 um in the PMOS one) and the pad offsets, and proves the least width. Both cells came out at 8 sites, and 7 sites were infeasible in all 20 order pairs that fit the rows. With the second height and the GatPoly bars of finding 26 both are 7 sites.
     - ``tests/test_model.py`` (least widths with the proof of one site less, and every odlet_nor4_1 subproblem at 7 sites infeasible with one height and pads over their gates), and ``make resolve`` in ``make check``, which solves them again.
   * - odlet_aoi21_1 routes only with contacts standing off their gates, because its PMOS node p1 has two diffusion regions in every order.
     - medium
     - Contacts may stand off their gates by more than Cnt.f, and a free segment of the PMOS pad strip joins p1's two contacts under the VDD contact through two ties. The cell was 7 sites, and 6 were infeasible in all 4 order pairs. With the second height of finding 26 it is 6 sites.
     - ``tests/test_model.py``: with every contact held at Cnt.f from its gate, one height and pads over their gates, odlet_aoi21_1 has no solution up to 8 sites.
   * - The proof of one site less stayed unknown after 150 units of deterministic time in a grid model, and an unknown is a failure.
     - high
     - The finger orders are split into subproblems, pruned by a forward pass that gives each row's least span, by the mirror image and by the input order. Inside a subproblem the inputs and the nets between them are paths across the middle whose left-to-right order is fixed, so planarity is linear. A first version that kept a free choice of net for every segment and crossing of every level was still unknown at 60 units for odlet_nor4_1 at 8 and at 7 sites. Each proof now takes under 0.1 unit.
     - ``tests/test_model.py`` and ``make resolve``. The deterministic time of each cell is in the README (Constraint model). On the z3 side, ``odlet prove`` in ``make check`` proves every committed width again within z3's resource limit (the whole proof of a cell counted 0.1 to 30 million units, and each run may use 40 million, README), and ``tests/test_model.py`` and ``tests/test_description.py`` check that z3 refutes a width with no solution and that a hit limit fails with a message.
   * - tapcell put right-hand endcaps in MY, which exchanges the tap's VSUB and VNW pad columns, so a strap would short VSUB to VNW.
     - high
     - The tap's LEF allows only the flip of the row (SYMMETRY X). The block places taps with odb in the orientation of their row, R0 or MX, and the flow checks every tap's orientation.
     - ``tests/test_block.py``: a tap of the routed block turned to MY or to R180 is refused. signoff's routed LVS on the block.
   * - VDD and VSS straps narrower than 0.70 um get one cut in each via stack, whose Metal2 and Metal3 landings (0.20 by 0.29 um) are under Mn.d.
     - high
     - The straps are 0.80 um wide (``POWER_STRAP_WIDTH`` in the rule table, which ``make block`` hands to the flow), which gives two cuts and landings of 0.61 by 0.29 um. The template budget has an Mn.d row for the landing.
     - ``tests/test_rules.py``: the landing at 0.69 um fails Mn.d and at 0.70 and 0.80 um passes. signoff's routed DRC on the block.
   * - pdngen removes Metal4 straps of VSUB and VNW as floating shapes, and check_power_grid then finds no terminal.
     - high
     - The flow draws both straps as special wires with odb after pdngen, over the pads of every tap column, and gives each net a block pin on its strap.
     - ``check_power_grid`` on all four nets in ``make block``, which stops the flow on failure. ``tests/test_block.py``: the routed block passes the flow's strap check, and a tap moved one site off its column, or one column over so that its VSUB pad lies under the VNW strap, is refused.
   * - tapcell staggers interior taps from row to row, so a strap over an interior column misses the pads of every other row.
     - medium
     - Taps are placed with odb before placement, at both row ends and at one interior column at the same x in every row, and tapcell is not used.
     - The strap check of ``make block`` and its cases in ``tests/test_block.py``, and ``check_power_grid``.
   * - The VSUB and VNW Metal2 rails of every cell block vertical Metal2 across a row.
     - medium
     - Signals route on Metal2 to Metal5, and the fragment is placed at 34% utilisation of its four rows (43% with the taps), so Metal3 and Metal4 have room to change rows.
     - signoff's routed check on the block in ``make check``: DRC and LVS pass with every net routed.

Review of the changed constraint model
--------------------------------------

The level model went to one more reviewer, who saw only the specification and the plan with its new Constraint model section.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_inv_4, odlet_buf_2, odlet_aoi22_2, odlet_psc and odlet_tie lie outside the model. They need several gates of one input in a row, a net that drives gates and joins diffusion, or gates on no input, and the width search would run on to its end without a message.
     - high
     - The model refuses such a netlist before solving, with a message that names the limit. Their rows in ``signoff/pending`` say what is missing.
     - ``tests/test_model.py`` (a buffer netlist and a tie netlist refused at the time). The later model solves all five, and each passes signoff's checks in ``make check``.
   * - The plan's text did not say where the forward pass puts the pads. With pads centred on their gates it would drop row orders that fit, such as the NMOS order A B, break, D C of odlet_nand4_1 at 7 sites.
     - high
     - No change to the code. The pass puts each pad as far left as it may sit and still cover its gate, which is the least solution of the row's constraints, and that order is among the 20 pairs solved at 7 sites. The README states the pass.
     - ``tests/test_model.py`` compares the pass with CP-SAT's least span on the row constraints alone for every row order of odlet_nand4_1 and odlet_nor4_1 up to 9 sites.
   * - A 0.22 um access crossing that only overlaps a 0.16 um segment would come 0.12 um from the next pad.
     - medium
     - No fault in the model, because a crossing must lie inside its segment on both levels. The README states it.
     - ``tests/test_layout.py`` (no two nets closer than M1.b in the three cells) and signoff's drc.
   * - Order pairs of equal rank and equal optima leave the layout to enumeration order and the solver's build.
     - medium
     - The rank ends in the full row signature, so it is total, sets are never iterated, CP-SAT runs with one worker and seed 1, and OR-Tools is pinned.
     - ``tests/test_model.py`` (two solves give the same layout) and signoff's rebuilt check, which compares the re-solved layout sources.
   * - A gap of 0.30 um between two straps cannot hold a legal band island.
     - low
     - No fault in the model, which asks for 0.30 um of island with M1.b to each strap (0.66 um between strap edges). The plan's text was corrected.
     - signoff's drc on every cell.

Mutation draw of the second review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Shapes past the cell's boundary pass every check of the kit, because the abutted neighbour draws the same layer there (the inner n+ band of odlet_inv_1 drawn 20 nm past the right edge, and the outer p+ band's pSD moved 10 nm left).
     - medium
     - ``odlet spacing`` checks that every shape lies inside the cell's boundary, and signoff holds every cell to zero violations. It found that odlet_tap's pSD ran 0.03 um past both side edges (next table).
     - ``tests/test_spacing.py`` (the band 20 nm past the right edge fails with the boundary rule) and the ``spacing_CELL`` rows of ``signoff/odlet.toml``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_tap encloses its tie Activ, which runs to both side edges, with pSD 0.03 um past the edges. At a row end this pSD reaches past the row, where the block may place other shapes.
     - medium
     - The tap's p+ tie stops Act.b inside both edges, as its n+ tie already stopped NW.e inside them, and its pSD ends at its edges. The neighbour's half sides close its own rings, and the tap gives them the pSD and NWell beyond the edge. One cell still serves both row ends, because it is never mirrored in x. The change went to a fresh review (Review of the row-end tap and the tie).
     - The row ``spacing_odlet_tap`` of ``signoff/odlet.toml`` (zero violations), signoff's drc of every row cell between two taps and its abutment, and ``tests/test_spacing.py``, where a tie 10 nm nearer either edge and the old tie with its pSD past the edges fail.
   * - The access crossing was 0.21 um wide and the Metal2 track stood 0.10 um from its left edge, so the Via1 had 5 nm of Metal1 on that side against V1.c.
     - medium
     - Access crossings are 0.22 um wide, centred on the track.
     - ``tests/test_layout.py`` checks the Via1 landing of every access point of the three cells.
   * - Tap via landings 0.29 um wide on Metal3 and Metal4 came 0.095 um from the cell edge, so two abutted taps, one mirrored, left two VNW landings 0.19 um apart (M3.b and M4.b, 0.21 um).
     - medium
     - The landings are 0.20 by 0.72 um, 0.14 um from the cell edges, and keep Mn.d.
     - signoff's abutment in ``make check``.

Review of the row-end tap and the tie
-------------------------------------

Two changes went to one more reviewer, who saw only the specification, the plan and the list of changes: the tap's ties stop inside its edges so that one tap ends rows on both sides, and the model admits nets that drive gates and join diffusion, with pads that pair up by position, for odlet_tie. The reviewer's own drawings passed the kit's deck with its extra rules in three flipped rows with taps at both ends, tap beside tap and tap beside fill, and the tie's operating point and its recovery from the wrong state held at typ and slow.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``odlet gen psc --wp-off 4 --wn-on 0.5 --l-on 0.5``: the inner net drives six PMOS fingers and one NMOS gate, so its pads cannot pair up by position and the cell cannot be solved.
     - high
     - Pads pair by the order of their paths (Review of the passages), and the fingers of one Activ piece may differ in width (Review of odlet_psc), so the cell solves at 11 sites.
     - ``tests/test_model.py``: the example sizes solve at 11 sites with fingers of 0.72, 0.67 and 0.66 um in the PMOS row. signoff's checks on odlet_psc in ``make check``.
   * - A ring of 16 sites between two taps fails LU.d1 when its nearest outer-band contact is 1.5 um from each edge, because the tap's tie no longer joins the ring's Activ. It passed with the tie drawn to the tap's edges.
     - medium
     - No change for the built cells, which are 7 sites wide at most. signoff's drc runs the kit's maximal deck, with LU.d and LU.d1, on every row cell placed between two taps, so a wider cell whose ring reaches too far from its contacts fails there. The contact rule for wide cells is settled with odlet_psc.
     - signoff's drc in ``make check``, and ``odlet spacing``, which measures LU.d and LU.d1 on every built cell with its own Cont only (farthest 4.88 um, odlet_aoi22_2's p+ tie). Review of odlet_psc.
   * - The list of changes made a pad of a net that joins diffusion a node of the flow but did not say that it must be reached, so HI and LO, each with one contact, could leave their gate pads open.
     - low
     - No change to the code. Every such pad is a node that must receive one unit of its net's flow, as every segment does, and the README says so.
     - signoff's lvs and logic on odlet_tie in ``make check``, and ``tests/test_model.py`` (both solvers route the tie at 4 sites).
   * - odlet_tap and odlet_fill_1 have no gates, and the model refuses a cell without gates, while the plan's budget counts twelve solved cells.
     - low
     - No change. Both are drawn by fixed writers, which ``make resolve`` runs again for the rebuilt check without a solver. The README's budget gives the measured stage times.
     - signoff's rebuilt check on both layout sources.
   * - The README's recovery of odlet_tie from the wrong state came from a transient of 10 us steps, 1.7 and 2.2 times short.
     - low
     - A start-up transient of 2 ns steps gives 5.04 and 0.80 us.
     - ``tests/test_tie.py``

Later probes of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A held-out netlist of 337 logic cells in 23 rows of 240 sites, with a tap column every 32 sites, placed by a copy of the block flow: pdngen's strap pitch put the last VSS Metal4 strap over the row-end taps' VSUB and VNW pads, whose via stacks joined VSS, VNW and VSUB. Routed lvs failed and the kit's deck found 46 M3.b errors, while ``check_power_grid`` and the strap check, which compared only VSUB with VNW, passed.
     - high
     - The tap columns and the VDD and VSS straps follow one rule: taps stand at the row's left end, at every tap pitch after it and at the right end, and one VDD and VSS strap pair stands centred in every gap between two tap columns that holds it with one site clear of both taps. The strap check refuses a tap pad under or closer than the Metal4 space to a strap of any other net, VDD and VSS included, and names the tap and the strap. Rows, row length, tap pitch, netlist and top cell are variables of the flow.
     - ``tests/test_block.py``: the flow on ``tests/cases/wide_rows.v`` in two rows of 240 sites with a tap column every 32 sites places, routes and passes the strap check, a copy of its result with one VSS strap moved over an end tap's pads is refused, and the detector's strap check runs in ``make block``.
   * - A held-out drawing outside the model fitted odlet_aoi21_1 in 6 sites and odlet_nand4_1 in 7, each clean in the kit's DRC, LVS and abutment, against the model's proved 7 and 8. The PMOS row is tall enough for two Metal1 heights, so a line can pass a VDD contact placed at the top of the Activ, and a pad can sit off its gate on a GatPoly bar. The model's PMOS contact level was one sequence at one height and its pads covered their gates, so its proof of one site less held only within limits that the README did not name.
     - high
     - A VDD contact of the PMOS row may stand at the top of its Activ with one Cont, where a bridge of another net's two contacts passes under it on the contact level (now 3.45 to 3.61 um); the NMOS row has no room for two heights and is not offered them. Every pad sits on a GatPoly bar from its gate, and neighbouring bars keep Gat.b; the forward pass lets each bar start as far left as it may. Both back ends share the description. Every logic cell was solved again: odlet_aoi21_1 6 sites, odlet_nand4_1 and odlet_nor4_1 7, odlet_inv_1 and odlet_tie 4. The README lists every limit of the model, the level structure included.
     - ``tests/test_model.py``: the widths with their proofs, a Y line under a VDD contact at the top, a pad off its gate, Gat.b between bars at the limit, the room for two heights at 0.68 and 0.67 um and none in the NMOS row, and the old widths back with one height and pads over their gates. ``tests/test_spacing.py``: a top contact 10 nm too low fails M1.b, a bar 10 nm too long fails Gat.b, a bar short of its Cont fails Cnt.d. signoff's drc, lvs and abutment on every re-solved cell, and ``odlet prove`` in ``make check``.
   * - A mutation draw turned one of the two Cont of the shared PMOS VDD source of odlet_aoi21_1 into Activ, and one of the five Cont of its outer p+ band island, and no check saw either: LVS sees the node still joined, and cell extraction gives no contact resistance (design review of the architecture, finding 23).
     - medium
     - ``odlet spacing`` checks that every contacted source or drain column and every band island holds as many Cont as fit it, where the Activ less Cnt.c and the Metal1 less its endcap both cover the line of contacts (rule CNT_COUNT). In the re-solved odlet_aoi21_1 that VDD source stands at the top with the one Cont that fits there, so the cases take a full two-Cont column and the four-Cont island.
     - ``tests/test_spacing.py``: copies of odlet_aoi21_1 without one Cont of its middle p1 column, and without one Cont of its outer p+ island, fail CNT_COUNT; an island 1270 nm long holds three and 1280 nm four, a finger of 630 nm holds one and 640 nm two; a Cont without Metal1 fails. The ``spacing_CELL`` rows of ``signoff/odlet.toml`` hold all eleven built cells to zero.

Review of the folded devices
----------------------------

The folded devices went to one more reviewer, who saw only the specification, the plan and the list of changes (folded fingers, merged GatPoly bars, optional pads and paths, the contact-count rule, odlet_inv_4 and odlet_buf_2), and checked its own drawings with the kit's maximal deck.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_aoi22_2 at drive 2 has no solution at any width. Each stack copy keeps its two gates side by side, so one input of each stack (A2 at positions 1 and 4 of A2 A1 A1 A2) has the other's gates between its own, and an input is joined only by merged bars and by its paths, which would have to cross the other input's path. A Metal1 lane under the NMOS row joined A2 in the reviewer's drawing and passed the kit's DRC, but no planar route of the whole cell was found.
     - high
     - None yet. The README lists the limit, and odlet_aoi22_2 waits on it in ``signoff/pending``, to be settled with that cell by a drawing checked in the kit's DRC and LVS before more model work.
     - ``project:cell:odlet_aoi22_2`` in ``signoff/pending``. One solve of a two-copy NAND2 netlist, whose NMOS row always puts one input on both sides of the other, ended with CP-SAT unknown for an order pair at 7 sites after 151 s, so no test solves it.
   * - The contact-count rule, read as the fit of the whole finger, would reject odlet_buf_2, whose VDD contact stands at the top of its Activ with one Cont above mid's line, where two fit the finger.
     - medium
     - No change. The rule counts only where the contact's own Metal1 polygon, less its endcap, covers the Activ less Cnt.c, so the top contact holds the one Cont that fits.
     - ``tests/test_spacing.py``: one Cont under Metal1 from 3.83 um passes, under Metal1 over both heights fails. The ``spacing_odlet_buf_2`` row.
   * - ``odlet gen psc --wp-off 4 --wn-off 3`` puts seven gates in each row (six A and one inner gate in NMOS, one A and six inner in PMOS), so the refusal of unequal rows did not catch it, and every order would be infeasible as a solver result.
     - low
     - The model refuses, before solving, any net with gates in both rows whose gate counts differ, with a message that names the net.
     - ``tests/test_model.py``: that netlist is refused with "A has 6 NMOS and 1 PMOS gates".
   * - Fingers of two copies of one stack differ in their inner node, so the identical-finger symmetry does not merge them, and odlet_aoi22_2 at drive 2 would get no pruning in its NMOS row.
     - low
     - None yet. The pruning stays sound and only time is lost. The symmetry between whole copies is settled with odlet_aoi22_2.
     - ``project:cell:odlet_aoi22_2`` in ``signoff/pending``.
   * - The plan names the buffer's output Y, while sg13g2_buf_2 names it X.
     - low
     - The pin is X, as the kit names it, in the schematic, the layout source, LEF, Liberty, Verilog and the block. The README's pin table lists X.
     - signoff's lef, liberty, logic and routed checks on odlet_buf_2.

Review of the passages
----------------------

These are the findings of the fourth turn of Design review of the architecture that the passages and odlet_oai211_1 answer (27, 28, 29, 30 and 32; 31 comes with odlet_aoi22_2), and the findings of one fresh reviewer who saw only the specification, the plan and the list of changes (lane, top line, raised and lowered contacts, drops, pads paired by order, pads nearer the cell edge, the block's test-pulse path) and checked its own drawings with the kit's deck.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_oai211_1's NMOS node n2 lies on both sides of Y in every order, and one solve with the level model ended with CP-SAT unknown at 8 sites after 20 units of deterministic time, though both rows fit 6 sites (finding 27).
     - high
     - Passages: a lane under the NMOS row and a top line over the PMOS row, one segment of one net in each stretch between supply contacts, with the contacts of other nets raised or lowered under them, and drops from pads to the lane. Pads pair by the order of their paths. odlet_oai211_1 solves at 6 sites with n2 on the lane under the raised Y contact, the width of a drawing made outside the model. odlet_aoi22_2 waits for its own drawing.
     - ``tests/test_passages.py`` (odlet_oai211_1 no wider than ``tests/cases/odlet_oai211_1_drawing.py``, n2 on the lane and never in the pad strip, both solvers at 6 sites, the same layout source twice), signoff's drc, lvs, abutment and spacing row on odlet_oai211_1 in ``make check``, and one signoff drc, lvs and abutment run on the drawing between two taps. ``project:cell:odlet_aoi22_2``.
   * - A mutation draw deleted one Via1 of an outer n+ band island of odlet_inv_4, and nothing failed (finding 28).
     - medium
     - ``odlet spacing`` requires every outer band island, the Metal1 over a band that carries the band's Cont, to hold as many Via1 to its rail as fit along it (rule VIA_COUNT).
     - ``tests/test_spacing.py``: a copy of odlet_inv_4 without the last Via1 of an outer n+ band island fails VIA_COUNT alone; an island of 699 nm holds one Via1 and of 700 nm two; an island with none fails. The ``spacing_CELL`` rows.
   * - A stub of n2 into the pad strip would push the A2 pad 0.17 um away for nothing (finding 29).
     - medium
     - A net used in its own row only (not a gate, not a port) never enters the pad strip: no free segment of a pad or contact level carries it, and it joins by bridges and far segments.
     - ``tests/test_passages.py``: odlet_oai211_1's n2 has Metal1 only on the NMOS contact level and the lane.
   * - The landing that adds odlet_oai211_1 would fail signoff's routed use check (finding 30).
     - medium
     - odlet_oai211_1 enters the block's test-pulse path in its own landing: a low ``tp_n`` reaches the A1 input of every chain head through odlet_oai211_1 and an odlet_inv_1, whose place odlet_aoi22_2 takes later.
     - signoff's routed check and ``block/uses.py`` in ``make check``. The chains of odlet_psc joined the block with odlet_psc, and the block now uses every row cell.
   * - The pin table had no C1 or X, and the aoi21_swap row named a pin B (finding 32).
     - low
     - C1 and X are in the README's pin table, and aoi21_swap exchanges the A1 and B1 labels of odlet_aoi21_1.
     - signoff's lef and liberty checks on odlet_oai211_1 and odlet_buf_2, and the aoi21_swap fault.
   * - The plan's raised NMOS contact (one Cont at 1.20 to 1.36 um, Metal1 from 1.15 um) comes 0.11 um under the NMOS pad Metal1 (from 1.52 um). The drawing of odlet_oai211_1 needed the raised Y contact's Metal1 to run sideways to a riser beside it.
     - medium
     - A raised contact stands with one Cont at 1.18 to 1.34 um and Metal1 exactly as tall, its endcaps to the sides, M1.b under the pad Metal1 and 0.21 um over the lane, and may grow sideways at that height.
     - ``tests/test_passages.py``: the heights, and a copy of odlet_oai211_1 with its raised Metal1 10 nm higher fails M1.b in ``odlet spacing``, as does a lane 10 nm nearer the islands. signoff's drc on odlet_oai211_1.
   * - The lowered PMOS contact's Metal1 (3.41 to 3.67 um) is 0.16 um above the PMOS pad level, so a pad of another net beside it breaks M1.b; the reviewer's drawing with a centred pad beside a lowered contact failed M1.b in the kit's deck, and one with the Metal1 at the Cont's height and endcaps to the sides passed.
     - medium
     - The lowered contact's Metal1 is exactly its Cont (3.46 to 3.62 um) with its endcaps to the sides, 0.21 um above the pad level and 0.26 um under the top line.
     - ``odlet/levels.py`` refuses a lowered contact closer than M1.b to the pads when it builds the levels, and ``tests/test_passages.py`` checks the heights. ``tests/test_passages.py``: an AOI22 at drive 1 with m on the top line over the lowered Y contact passes ``odlet spacing``.
   * - Pads and bars were held 0.36 um from the cell edge, the margin of device Activ, though Gat.d and Cnt.e from the ring side allow 0.22 um. The drawing of odlet_oai211_1 needed a PMOS pad there.
     - medium
     - Pads and bars may come to 0.22 um from the cell edge. The reviewer's two mirrored cells with pads 0.22 um from the shared edge passed the kit's deck (Gat.b 0.44 um between the neighbours' pads).
     - signoff's drc and abutment on every cell in ``make check``.
   * - Pairing an input's k-th pads where both rows hold as many (a limit added for solver time) loses routes: NMOS pads A X A Z with PMOS pads X A Z A route only as the second NMOS A pad to the first PMOS one.
     - medium
     - The limit is gone; every pair of an input's pads is a candidate path, pruned only by planarity. odlet_inv_4's count step grew from 2.1 to 2.7 units of deterministic time.
     - ``tests/test_passages.py`` (crossing order cases, and a pair dropped before solving that CP-SAT refutes with every path offered). README, Constraint model.
   * - The list of changes said that the other gates of an input in one row join by top lines, but nothing rises from a PMOS pad to the top line, so PMOS gates of one input with other gates between them join only by paths.
     - low
     - The README states it and lists it among the limits of the model. A rise from a PMOS pad to the top line is not built, because no cell of the first release needs one.
     - README, Constraint model.
   * - The loose_constraint patch relaxed the space between two paths across the middle, and odlet_aoi21_1 re-solved with it under the passages stayed clean, so the fault would no longer be caught.
     - medium
     - The patch relaxes the space between neighbouring segments of one level instead. Re-solved with it, odlet_aoi21_1 draws two pairs of segments 0.17 um apart, on the NMOS pad and contact levels.
     - The faults loose_constraint_drc and loose_constraint_spacing of ``signoff/odlet.toml``, both caught in ``make check``.
   * - A contact at the top of a PMOS finger of 0.66 or 0.67 um (odlet_psc's folded output) would not hold Cnt.c at 3.88 to 4.04 um, and moved down it comes 0.17 um from the contact level line with its endcaps up and down; with its endcaps to the sides it passed the reviewer's run. Six PMOS output fingers of odlet_psc then leave its Y in several stretches between VDD contacts.
     - medium
     - The contacts of a finger narrower than the row move away from the pad strip where centred ones would break M1.b, so the contact level line of odlet_psc starts at 3.43 um and a top contact of a 0.66 or 0.67 um finger (3.82 to 3.98 um) clears it by M1.b with its endcaps up and down. odlet_psc uses one such top contact and joins its Y contacts on the contact level under it.
     - signoff's drc and lvs on odlet_psc in ``make check``, and its spacing row.

The reviewer found the raised contact's heights, the lane, the drop beside a raised contact, the pads 0.22 um from the edge, the top line's clearance to the islands, the pruning of candidate paths and the test-pulse logic sound, and odlet_oai211_1 at 5 sites impossible (the NMOS row alone needs 2.14 um of Activ). It also noted that one far segment in each stretch is stricter than the kit's rules require, and that odlet_aoi22_2 with the plan's rows routes under these rules but needs at least 12 sites, both left to the odlet_aoi22_2 issue.

Review of odlet_aoi22_2
-----------------------

These are the rows of findings 19 and 31 of Design review of the architecture, which odlet_aoi22_2 answers, and of what its build found. A drawing of the cell made outside the model set the width that the model had to meet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - odlet_aoi22_2 at drive 2, folded as two mirrored copies of each stack, has two inner nets where a schematic of doubled devices has one, and netgen merges parallel devices only, so lvs fails either way round (finding 19).
     - high
     - A series stack at drive k is k copies, each with its own inner node, in the aoi schematic template (n1_1 and n1_2) and in the model, which never joins two nets. A schematic whose inner node joins folded devices of one stack is refused before solving, with a message that says to draw copies.
     - ``tests/test_copies.py``: a two-copy NAND2 keeps n1 and n2 apart and undrawn, and schematics with the copies joined (doubled devices, one doubled device, ``m=2``) are refused. signoff's lvs on odlet_aoi22_2 in ``make check``.
   * - The plan's first PMOS order for odlet_aoi22_2 crosses the middle as A, B, B, A while every NMOS order crosses as A, A, B, B (finding 31).
     - medium
     - The rows of the plan's fix (NMOS VSS [A2] (n1) [A1] Y [A1] (n1') [A2] VSS and its B half, PMOS m [A2] VDD [A2] m [A1] VDD [A1] m [B2] Y [B2] m [B1] Y [B1] m) were drawn outside the model in 11 sites and passed the kit's DRC, LVS and abutment between two taps. The model solves the same rows in 11 sites, with A2 and B2 on their lanes through drops and p1 on the top line over the lowered Y contacts. One site less has no PMOS order (its eight fingers need 4.38 um of Activ).
     - ``tests/cases/odlet_aoi22_2_drawing.py`` (one signoff drc, lvs and abutment run), ``tests/test_copies.py`` (the model no wider than the drawing), and signoff's checks and spacing row on odlet_aoi22_2 in ``make check``.
   * - Copies of one stack differ in their inner nodes, so the identical-finger symmetry does not merge them, and the NMOS row of odlet_aoi22_2 would be enumerated once for every order of its copies.
     - low
     - Copies of one stack are interchangeable as wholes: a copy is begun only after the copy before it, and rows are told apart with the copies' inner nodes renamed in order of appearance, for the mirror image too. Only stacks whose copies have one inner node are taken as copies; others keep every order, which is sound.
     - ``tests/test_copies.py``: the two-copy NAND2 has the same least width with and without the symmetries and fewer subproblems with them, every row order is one order up to the renaming, and a copy with its gates the other way round is not taken as a copy.
   * - A GatPoly bar merged with the next one could run on past it, under the pad strip, to a third gate. odlet_aoi22_2's first solve drew the A2 PMOS bar over the B1 gate, and signoff's lvs found A2 shorted to B1 and B2; odlet spacing cannot see it, because merged poly has no space to measure.
     - high
     - Both ends of the bars run left to right in each row, which loses no layout, because a merged bar's union can always be drawn that way.
     - ``tests/test_copies.py``: the first of two merged bars reaching 10 nm past the second is infeasible. signoff's lvs on every cell.
   * - Proving the fewest pieces of odlet_aoi22_2 hit the work limit of 20 units, because the count took in every stretched segment and wide landing, whose choices are many and cost nothing in topology.
     - medium
     - The count takes the topology only (free segments, ties, paths, pads, contacts at the top, pads off their gates, far segments and drops), and the Metal1 length step settles the stretches and wide landings with the topology fixed. Every cell was solved again: odlet_aoi22_2 in 2.6 units, odlet_inv_4 in 1.1 instead of 2.7.
     - ``make resolve`` in ``make check`` (every cell within its limit), and signoff's rebuilt check.
   * - At 11 sites the order pairs ranked first for odlet_aoi22_2 split A2's PMOS gates into two runs, and each stayed unknown after 20 units, which ends the solve, while the plan's pair was found in one unit.
     - medium
     - Pairs are dropped before solving where some run of an input's gates that only a path can join gets no path end in a crossing order that carries every input, and the rank puts pairs with fewer such runs, then fewer inputs in opposite orders, first. The proof of one site less is unchanged, because the dropped pairs are pairs that the model refutes.
     - ``tests/test_passages.py``: two PMOS runs of one input need two paths, and an NMOS run beside an uncontacted node may drop instead. ``make resolve``.
   * - z3 needed 77 to 82 million resources to find odlet_aoi22_2's first order pair at 11 sites, against a limit of 40 million a run.
     - medium
     - The z3 limit is raised from 2 to 6 million for each unit of CP-SAT deterministic time (120 million a run at the default), and the README states it. ``odlet prove`` decides the cell within it.
     - ``odlet prove`` in ``make check``.
   * - Characterising every side state of every arc at all seven slews took odlet_aoi22_2 1130 s at typ and 1173 s at slow on one core each, twelve side states for four inputs, and on two cores the whole characterisation would pass 70 core-minutes against the 45 of the plan's budget.
     - medium
     - The fastest slew runs every side state, which gives the input capacitance and the slowest state of each timing table of each input by its figure summed over the loads, and the other six slews run those states alone in a second ngspice process.
     - ``tests/test_char.py``: with made-up figures each table takes its own slowest of three side states, in every order, and every later row comes from the second deck's copy of that state. ``tests/test_char_second_sim.py``, ``tests/test_char_side_states.py`` and signoff's arcs check re-simulate the tables.
   * - odlet_aoi22_2's cell_fall from A1 and A2 came from the state slowest by both edges' delays summed, 6% fast against B1 = B2 = 0.
     - high
     - Each table takes its own slowest side state.
     - ``tests/test_char_side_states.py``

Review of odlet_psc
-------------------

These are the rows of finding 21 of Design review of the architecture, of the ring contacts of wide cells, and of what the build of odlet_psc found. The changes went to no fresh reviewer in this landing, because the plan was not changed: each row comes from the build and its checks.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``--wp-off 4`` folds into six fingers of 0.6667 um, off the 10 nm grid, and six of 0.67 um would draw 4.02 um against the typed 4, while the model took one finger width in an Activ piece (finding 21).
     - high
     - Folding draws four fingers of 0.67 um and two of 0.66 um. The sizes stay the strings typed (``w=4u``). The fingers of one piece may differ in width: the narrower finger's contacts move away from the pad strip where centred ones would break M1.b, a contact column is sized by the narrower finger beside it, and the Activ steps between them.
     - ``tests/test_psc.py`` (the exact strings, the fold of 4 um, the contact heights of 0.66 and 0.67 um fingers), ``tests/test_model.py`` (the example sizes at 11 sites), and signoff's lvs, drc and abutment on odlet_psc in ``make check``.
   * - The first layout of odlet_psc stepped its Activ halfway between two gates of 0.66 and 0.67 um, 0.19 um from the wider gate, and signoff's drc and abutment found 18 Act.c markers (drain and source extension 0.23 um, measured by projection).
     - high
     - The wider finger's Activ runs Act.c past its gate before it steps, and two gates of unequal width across an uncontacted node keep Act.c apart in the model and in the forward pass. The writer refuses a step closer than Act.c.
     - ``tests/test_psc.py``: the step in both orders of the widths, and the gap across an uncontacted node. signoff's drc on odlet_psc.
   * - ``odlet spacing`` read a contact column beside a step by the bounding box of the Activ under it, so it asked for two Cont in odlet_psc's 0.50 um PMOS finger where the 0.66 um finger beside it reaches under part of the column.
     - medium
     - A column is counted only over the height where the Activ covers its whole width.
     - ``tests/test_spacing.py``: the column beside a step in both orders holds one Cont, the same column inside the wider finger must hold two, and a copy of odlet_psc without one Cont of a 0.66 um finger fails CNT_COUNT.
   * - A gate of 0.5 um is longer than its 0.30 um pad, and the rule that a pad on its gate covers the gate could not hold, so every long gate needed its pad off the gate.
     - low
     - A gate longer than its pad holds the pad inside its length where the pad sits on it. The forward pass already took the length from each device.
     - ``tests/test_psc.py``: every long gate of odlet_psc with a pad on it holds the pad inside its length.
   * - A wide cell between two taps must keep LU.d and LU.d1 with its own Cont, and nothing bounded the reach of the outer islands or measured it.
     - high
     - The model bounds the distance from the far edge of each inner band to the first and last Cont of its outer band (README, Ring contacts) and refuses a ring wider than 17 sites. ``odlet spacing`` measures the farthest tie Activ from the cell's own Cont along the Activ and fails a figure over 6.00 um. Contacts on an inner band, for wider cells, are not built.
     - ``tests/test_ties.py`` (a ring at the limit passes, 10 nm farther or without its Cont nearest the farthest point fails, two far points in both orders, a hand count of odlet_aoi22_2's figure, a tie without a Cont fails), ``tests/test_psc.py`` (the bound lies above the measure for odlet_psc, the refusal of a 10.5 um psc), the spacing rows. ``project:model:inner_band``.
   * - The bound, added to every model, changed the layouts of odlet_inv_4, odlet_nand4_1 and odlet_aoi22_2, whose rings keep it anyway, and pushed odlet_psc's proof of the fewest pieces past 20 units.
     - medium
     - The bound enters lazily: a cell is solved without it and again with it only where the layout breaks it. A layout that keeps the bound is the one found with it, and refutations without it hold with it, so the proof of one site less is unchanged.
     - ``tests/test_psc.py``: with a limit tightened just under an inverter's reach, the cell is solved again with the bound and keeps it. ``make resolve`` and signoff's rebuilt check (no committed layout changed).
   * - The z3 proof of odlet_psc takes 60.6 million resources of its 120 million, and CP-SAT's proof of its fewest pieces 17.5 of its 20 units, both from one run.
     - low
     - None. Both are counts, not seconds, so they give the same result on any machine, and the margins are stated in the README.
     - ``odlet prove`` and ``make resolve`` in ``make check``.
