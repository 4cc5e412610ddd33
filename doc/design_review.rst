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
     - The stacks pass signoff's drc, abutment and lef in ``make check``. The straps and ``check_power_grid`` on all four nets wait for ``project:block:detector``.
   * - A one-site cell drawn with two half sides leaves 0.18 um of Activ space (Act.b) and a pSD slot under pSD.b.
     - high
     - A cell of one or two sites draws solid tie Activ across its width at both ring heights. ``odlet_tap`` does so now.
     - signoff's drc and abutment on ``odlet_tap`` in ``make check``. ``odlet_fill_1`` waits for ``project:cell:odlet_fill_1``.
   * - On two cores the solving, the kit's DRC, benches run twice and a fault that re-solves every cell pass 60 minutes.
     - high
     - Budgets are counted in core-minutes, benches run once through signoff, and the loose_constraint fault re-solves only the cell it binds.
     - ``make budget``, which times each stage of ``make check``. With two cells the stages took 85 s in all on two cores (README, Budget).
   * - A pin that reaches only Metal1 track 2 or 10 puts its Via1 landing closer than Mn.b to the VSUB or VNW rail and closer than M1.b to the islands.
     - medium
     - Access points are tracks 3 to 9 only, in the rule table, the model and the pin labels.
     - ``tests/test_model.py`` refuses columns on track 2 and on track 10, accepts track 3 and refuses a column 10 nm short of it.
   * - At drive 1 the NMOS and PMOS are 0.68 and 0.64 of the kit's widths, so a quiet verdict at equal load follows the sizing.
     - medium
     - The noise bench also compares at equal output slew and prints the width ratio beside the verdict.
     - ``project:bench:noise``.
   * - The first block needs ``odlet_tie`` for its constant inputs and ``odlet_fill_1`` for its gaps, which were planned later.
     - medium
     - Both cells are built with the first block.
     - ``project:cell:odlet_tie``, ``project:cell:odlet_fill_1``, ``project:block:detector``.
   * - A finger below 0.30 um (Cnt.a plus two Cnt.c) cannot hold a contact, so the model is infeasible at every width.
     - medium
     - Folding never makes a finger below 0.30 um, and a smaller device is refused with a message that names the limit.
     - ``tests/test_folding.py`` at 0.22, 0.25 and 0.29 um. The ``odlet_psc`` cases wait for ``project:cell:odlet_psc``.
   * - Inner bands contacted only through the sides break LU.d and LU.d1 from about 20 sites.
     - medium
     - A cell wider than 16 sites contacts each inner band at least every 12 um through an island in a free column (``INNER_CONTACT_SITES`` and ``INNER_CONTACT_PITCH`` in the rule table).
     - No cell is wider than 16 sites yet. The case ``odlet gen psc --wp-off 10.5`` waits for ``project:cell:odlet_psc``.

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
     - Cells with parallel fingers get Metal1 risers from a contact to a horizontal track before the column, and an unsatisfiability case of odlet_nor4_1 without risers. Only odlet_inv_1 is built, which has one finger a row.
     - ``project:cell:odlet_nor4_1`` and ``project:cell:odlet_inv_4``.
   * - The vnw_lag figure depends on the input state (both PMOS junctions conduct with A low) and grows by about four orders from typ to slow.
     - medium
     - The bench runs both input states and takes the worse, at both corners, and its one limit (3 nA) is set by the slow corner, where 0.3 V gives 1.05 nA.
     - The spec row vnw_lag_0v3 in ``signoff/odlet.toml``. The widest PMOS (odlet_psc) waits for ``project:cell:odlet_psc``.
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

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Tap via landings 0.29 um wide on Metal3 and Metal4 came 0.095 um from the cell edge, so two abutted taps, one mirrored, left two VNW landings 0.19 um apart (M3.b and M4.b, 0.21 um).
     - medium
     - The landings are 0.20 by 0.72 um, 0.14 um from the cell edges, and keep Mn.d.
     - signoff's abutment in ``make check``.
