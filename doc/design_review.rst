Design review
=============

These tables follow each finding of the plan's four reviews, and of the
steps that built the DICE latch, the first block and the views, into the
project. A finding whose covering test belongs to a part that is not built
yet says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Rows began with no tap for 25 um, and a first cell's P diffusion
       0.105 um from its side broke NW.c where the NWell ended at the side.
     - high
     - The NWell band runs past both sides by NW.c. The template states
       the largest device-to-tie distance with the half-pitch offset of
       alternate rows and checks it against LU.a and LU.b. The block's
       ``tapcell`` puts ``gentle_tap`` at both ends of every row.
     - ``gentle/tests/slice.test`` (one site past the LU.a bound fails),
       and the routed check of ``signoff/gentle.toml`` on the first block.
   * - R2
     - Metal2 pins midway between the router's tracks blocked two tracks
       each.
     - medium
     - Pins are drawn at x = 0.24 + 0.48 k, and ``block/first.tcl`` makes
       the block's Metal2 and Metal4 tracks at an offset of 0.24 um.
     - ``gentle/tests/lef.test`` on every committed LEF, and the first
       block, which routes with no violation left.
   * - R3
     - Magic's default LEF was CLASS BLOCK with no site and no pin
       direction.
     - medium
     - FIXED_BBOX, LEFclass CORE, LEFsite, LEFsymmetry and each port's
       class and use are set before ``lef write``.
     - ``gentle/tests/lef.test`` and signoff's lef check.
   * - R4
     - C-element disable arcs with no transition tables warned in OpenSTA.
     - medium
     - Disable arcs against a stated pull resistor, with both transition
       tables.
     - The liberty check on ``gentle_c2_1``, and ``char/handcheck.py``
       (C3, C4).
   * - R5
     - ``legal`` in [library] broke cells without CLK and NCK.
     - low
     - ``legal`` goes in each clocked cell's own entry.
     - The logic check on ``gentle_dice_1``, whose ``[[cell]]`` entry in
       ``signoff/gentle.toml`` sets ``legal = "CLK ^ NCK"``. The clock
       buffer and the QNUTL come with steps 7 and 8.
   * - R6
     - The QNUTL needs eight crossing nets against six free Metal1 tracks,
       and two-row cells were placed on rows with the wrong rails.
     - high
     - One slice for every cell, with CLK, NCK and D on in-cell Metal2.
     - Comes with the QNUTL (step 8).
   * - R7
     - The kit's grids made characterisation overrun the CI budget.
     - high
     - Smaller grids, warm-started bisection, one ngspice process per
       table.
     - ``char/`` prints each cell's core-seconds. With the DICE latch its
       stage took 133 s on two workers in a ``make lib`` from an empty
       build folder (L4).
   * - R8
     - ngspice ran on two threads unless its start-up file said otherwise.
     - high
     - Each run folder's start-up file sets one thread.
     - ``tests/test_char.py`` (StartUp) and ``tests/test_spice.py`` (Run),
       which reads the start-up file of a run folder. The search sessions
       of the latch start ngspice in the same folder, with the same file.
   * - R9
     - Inverters and buffers only tie the kit, and the tap share was left
       out.
     - low
     - Each cell report gives the area with the share of gentle_tap at the
       template's pitch.
     - ``build/gentle/NAME.txt``, and the area goals of
       ``signoff/gentle.limits.toml``, which hold the inverter and the
       buffer to the outline of their kit counterparts.
   * - R10
     - After N1, N3, N5, N7 the QNUTL lost Q after microseconds of hold.
     - high
     - A long-hold row reports the time to loss, with misses listed.
     - Comes with the QNUTL replay (step 9).
   * - R11
     - A loader that checks every key stops on the kit's own file.
     - high
     - Only used keys are read, each typed as a length, area or count.
     - ``gentle/tests/rules.test`` (the real file, a deleted key, a value
       "x", a length one step off grid).
   * - R12
     - An EXP pulse delivered half its charge at a 10 ps step.
     - high
     - Piecewise-linear pulses and a series source that measures the
       delivered charge.
     - ``tests/test_hardening.py`` (both shapes within 2% at the 10 ps
       step, a run 2.1% off fails, a pulse of 8 corners is refused) and
       the hand check of ``make hardening`` (``doc/hardening.rst``).
   * - R13
     - A latch bench driving CLK and NCK itself does not see swapped
       phases.
     - medium
     - The latch timing bench drives A of the clock buffer.
     - Comes with the clock buffer (step 7).
   * - R14
     - A contact shrunk by one step is dropped by Magic, so only LVS fails.
     - medium
     - The shrink fault names M1_a, which Magic writes as drawn and every
       trunk sits on. Its build stops where the new GDS equals the clean
       one.
     - The ``rule_shrink`` fault of ``signoff/gentle.toml`` (caught by drc
       rule M1.a).
   * - R15
     - With an empty HOME the transistor models did not load.
     - medium
     - The characteriser writes its own start-up file. The schematic
       export makes ``$HOME/.xschem`` first.
     - ``gentle/tests/netlist.test`` exports with an empty HOME, and
       ``tests/test_char.py`` (StartUp) checks the start-up file of a run
       folder.

Second review
-------------

These cases were found by reading the plan, before any of the parts they
concern was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - S1
     - QNUTL setup judged only on the final Q passes a point where CE6
       pulls Q back after the clock closes, so the Liberty setup is short.
     - The setup search and the latch timing bench also fail a point where
       Q leaves its new value after the clock closes, at the least and
       greatest Q load.
     - The setup search of ``gentle_dice_1`` (``char/constraint.py``) and
       ``tests/test_char.py`` (Capture). The latch timing bench (step 7)
       and the QNUTL views (step 9) stay pending.
   * - S2
     - A stiff D source hides the load that QNUTL's Q puts on the driver
       of D through the transmission gate.
     - Characterise the QNUTL behind the weakest permitted driver of D,
       state it, and put Q's largest load into D's capacitance.
     - ``gentle_dice_1`` is characterised behind the driver (L1). The
       QNUTL stays pending (``plan:char:d_driver``).
   * - S3
     - The template was bound by its own rules and neighbours only, so a
       gentle cell beside or below a kit cell could break a rule.
     - The NWell bottom, pSD band and tie strip under VSS are the kit's
       edge shapes, measured from sg13g2_inv_1, sg13g2_buf_2 and
       sg13g2_tiehi, and the diffusion rows keep their rules to them. The
       first block places gentle cells and kit cells in overlapping rows of
       gentle_site and CoreSite.
     - ``tech/kit_edges.py``, signoff's abutment check with three kit
       cells, and the routed check of the first block.
   * - S4
     - The C-element Verilog from a three-state Liberty gives Z where the
       circuit holds its charge.
     - Both C-elements get Verilog that holds the last driven value while
       the output is off; Liberty keeps the three-state model.
     - Withdrawn after C5: signoff's logic check expects z, so the
       Verilog is the three-state model.
   * - S5
     - QNUTL's Metal2 trunks block the vertical Metal2 jumpers that its
       Metal1 routing needs.
     - Vertical links are to be counted in the density estimate, and the
       QNUTL trial-routed before its long nets are fixed to a layer.
       Horizontal Metal3 trunks are one way, against the plan's rule that
       cells use no Metal3, so the choice is made with the QNUTL layout.
     - Pending: the QNUTL layout (step 8).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - T1
     - Rounding a half width up would hide a one-step shrink of an
       even-step rule and disable the rule-shrink fault.
     - Every shape is drawn exactly its rule wide, from c - floor(W/2) to
       c - floor(W/2) + W (``gentle::route::Around``).
     - ``gentle/tests/layout.test`` (Mn_a one step wider gives pins
       0.205 um wide, M1_a one step short gives trunks 0.155 um tall on
       the transmission-gate case) and the ``rule_shrink`` fault.
   * - T2
     - Merged LEF obstructions would hide the QNUTL's Metal3 trunks and
       most of its Metal2.
     - Not built: the QNUTL and its Metal3 trunks come with step 8.
     - Pending (``plan:route:qnutl_metal3``).
   * - T3
     - The widest nets of the DICE latch are storage nodes, which must not
       go on Metal3.
     - Only CLK, NCK and D may go on Metal3. The DICE latch routes from its
       stated order (``cells/gentle_dice_1.order``) at 18 sites on Metal1
       and Metal2 only, so no net of it is on Metal3.
     - Not covered by a check. The GDS of ``gentle_dice_1`` built at
       commit cc33e7c holds no Metal3 or Via2 shape.
   * - T4
     - The estimate counted only Metal1.
     - The estimate counts the nets and P-to-N links crossing each contact
       place, one more at a split-gate column, and the Metal2 pieces
       (pins and jumpers) against the pin columns. Both are printed in
       ``build/gentle/NAME.txt``.
     - ``gentle/tests/route_estimate.test`` (route_estimate-1.1 to
       route_estimate-1.5).
   * - T5
     - A well label would let a cell whose well no tap reaches pass a
       user's LVS.
     - No well labels. Internal nets are labelled on Metal1 only.
     - signoff's lvs on every cell.

DICE latch step
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - D1
     - The input-split inverters pair into split-gate columns with the gate
       nets swapped: the driver of N1 has N4 above N2 and the driver of N3
       has N2 above N4, and likewise N1 and N3 for the drivers of N2 and
       N4. Each net's gate contact must sit above its partner's in one
       column and below it in the other, so the two nets cross between the
       columns. A crossing needs a layer change at a terminal of one of the
       nets (a jumper or a shared gate line) or a Metal2 jog. With Metal1
       trunks, poly jogs and Metal2 jumpers, no ordering tried routed. At
       the schematic's write-gate sizes (0.96 and 1.24 um) the channel
       beside the write gates also holds a single trunk height. A trial
       router with Metal2 jogs between the pairs, and CLK and NCK sharing a
       pin column, routed a two-inverter case with swapped gates but none of
       the 326 orderings of the DICE tried (write gates 0.60 and 0.50 um,
       output inverter at a cell end, 10 and 11 sites). Trunk room beside
       the output inverter and the write gates is the remaining limit. That
       trial router is not part of GENTLE.
     - Not fixed. Metal3 for CLK, NCK and D, a folded or smaller output
       inverter, and separate P and N trunks in place of jumpers are the
       next candidates.
     - Fixed by D5.
   * - D2
     - Behind a minimum-inverter driver (3.10 kohm at tt, 4.82 kohm at ss)
       the DICE latch writes 0 but not 1, because D must hold N2 and N4 up
       against the two storage N devices. Wider write gates barely help,
       and write gates of 0.96 and 1.24 um leave too little room between
       the diffusions for their two gate contacts.
     - Fixed by sizing and a stated driver. D must be driven by
       sg13g2_inv_2 or stronger (1.55 kohm at tt, 2.41 kohm at ss). All
       eight storage devices are 0.30 um wide and 0.30 um long, which
       weakens the ring, and the write gates are 0.70 and 0.90 um. The
       bench gives drive margins of 1.50 at tt and 1.33 at ss and width
       margins of 1.50 and 1.34. With 0.13 um storage gates, write gates
       of 0.60 and 0.80 um write a 1 only up to 1.03 kohm at tt.
     - ``benches/dice_write/run.py`` in ``make unit``; its README gives
       the runs.
   * - D3
     - The resized latch (write gates 0.70 and 0.90 um) still does not
       route. GENTLE tries its 12 candidates (11 sites at best) and their
       widened copies and stops when its 400,000 routing trials are spent,
       at try 80 of 156, after 2 min 50 s. A trial router that joins a net
       as a star at its full gate lines, turns the contacts behind cyclic
       constraints into Metal2 drops and places trunks on a 0.01 um grid
       reached try 18 of 156 in 3,000,000 trials (14 min 43 s) with no
       route. Orderings written for the trial with each storage P paired with the
       storage N on the same gate net, so that N1 to N4 have full gate
       lines, the output inverter folded between the two halves and the
       write gates at one end, gave constraints without cycles but no
       heights, also with the output inverter folded at 0.84 and 0.60 um
       (more than 50 ways of stars and drops tried on one such ordering). Paired that way, every storage net has its P driver in one
       half of the ring and its N driver in the other, so all four cross
       the middle with the swap of N1 and N3. That needs six trunk heights,
       while Metal1 trunk centres fit from 1.02 to 2.76 um between the
       0.30 um storage contacts, room for five once gate contacts and Via1
       landings keep their spacing (found by placing the segments one at a time at chosen heights in a trial script).
       With the write gates at one end, CLK, NCK and D stay local, so
       Metal3 for them does not help. The trial router is not part of
       GENTLE.
     - Not fixed. Metal2 trunks inside the cell for one storage pair, with
       the pins kept short and clear of them, or two abutted slices, are
       the next candidates.
     - Fixed by D5.
   * - D4
     - The density estimate called the DICE latch feasible (6 heights of 6
       tracks), because it did not count the crossing that each pair of
       nets ordered both ways forces.
     - The estimate adds one height for each pair of nets whose strap or
       gate contact lies above the other's at one place and below it at
       another. The best DICE ordering has two such pairs (N1 with N3 and
       N2 with N4), so it now needs 8 heights against 6 tracks.
     - ``gentle/tests/route_estimate.test`` (route_estimate-1.6 and
       route_estimate-1.7).

   * - D5
     - GENTLE's own candidates for the DICE latch still do not route with
       the choice search below: the 24 orderings of a search that also
       paired the fingers by gate, scored channel overflow (the nets and
       links at each place against the heights that fit between the rows
       there) and moved runs of columns to the ends were tried in a scratch
       run, and none routed (about 4 s and 9,000 trials each). The orderings
       of the 11-site search put the write gates in the middle, where their
       wide fingers leave room for three heights while every storage net
       passes them. That search is not part of GENTLE.
     - Fixed by four changes. (1) The router's choice search: where the
       fills fail, each trunk segment chooses a height and, for each contact
       it serves, a Metal1 strap or a Metal2 drop that the other trunks pass
       under; each choice is checked against the cell, pairs of choices
       against each other, and the segment with the fewest choices left
       goes next, each clash test spending one trial. Its contacts give up
       one height step at their channel end, and pieces of one net closer
       than their spacing are joined. (2) Widened candidates also put the
       room at either end, so that pins find a column beside the devices.
       (3) The cell states its column order (``cells/gentle_dice_1.order``):
       the write gates at the left end, where only N4 passes them; the
       storage devices paired by gate net, so that each of N1 to N4 has a
       full gate line to change height on; the output inverter at the right
       end. (4) The P write gates are 0.84 um, not 0.90 um, so that the CLK
       contact, the passing N4 trunk and the NCK contact fit between the
       write gates' diffusions; the drive margin at ss falls from 1.33 to
       1.27. The latch routed at 16 sites (try 10 of 17, 156,047 trials,
       50 s), against 17 sites for the kit's unhardened
       ``sg13g2_dlhq_1``, and passed drc, lvs, pex, lef and abutment. With
       the room of D6 it routes at 18 sites (try 10 of 17, 184,752
       trials). The choice search also routes ``gentle_c2_1`` at its
       natural 3 sites, where it took 4 before.
     - ``gentle/tests/route_driver.test`` (route_driver-1.2),
       ``gentle/tests/route_pins.test`` (route_pins-1.1 and route_pins-1.2),
       ``gentle/tests/route_fixed.test`` (route_fixed-1.1),
       ``gentle/tests/route_tracks.test`` (route_tracks-1.1 and route_tracks-1.2),
       ``gentle/tests/place.test`` (place-7.1 to place-7.3), signoff's
       drc, lvs, pex, lef and abutment on ``gentle_dice_1``.

   * - D6
     - The spacing run of ``make hardening`` after commit 13630c9 put the
       drains of N2 and N4 0.210 um apart, at the kit's least active
       spacing: the N drain of the N2 write gate and the N drain of the N4
       driver are neighbouring islands where the write gates meet the
       storage columns. A single strike between them can collect on both
       nodes of a pair that flips the latch, which the single-hit row does
       not model. N1 and N3 are 1.530 um apart.
     - Fixed by two sites of room in that gap, stated in
       ``cells/gentle_dice_1.order`` (``room 2``). An order with the write
       gates standing alone and a storage column beside them did not route
       in a scratch run. The latch is 18 sites wide, one more than
       ``sg13g2_dlhq_1``.
     - ``make hardening`` (``build/hardening/spacing.txt``),
       ``gentle/tests/place.test`` (place-7.4, place-7.5).

First routed block
------------------

``block/first.v`` holds 57 instances: 18 ``gentle_inv_1``, 16
``gentle_buf_2`` and 8 ``gentle_c2_1`` beside 8 ``sg13g2_dfrbp_1`` and 7
``sg13g2_nand2_1`` of the kit. The run of ``make block`` in this step
placed every gentle cell in both the N and the FS orientation, inserted 24
end taps and 14 row taps of ``gentle_tap`` and 640 ``gentle_fill_1``,
and routed with no detailed-routing violation left (20 after the first
pass) and every net routed, at 40 % utilisation. The script reads the
kit's and the library's typical Liberty and reports a worst slack of
4.17 ns (setup, 5 ns clock) and 0.38 ns (hold) before extraction, for the
record only. The kit's KLayout deck
found no marker on the merged GDS apart from the global density rules,
which a block without metal fill cannot meet. Kit cells sat in the same
rows as gentle cells, so the rows of the two sites hold both kinds.

With four ``gentle_dice_1`` latches, their clock buffer and inverter and
four output buffers added (67 instances: 19 ``gentle_inv_1``, 21
``gentle_buf_2``, 8 ``gentle_c2_1``, 4 ``gentle_dice_1``, 8
``sg13g2_dfrbp_1`` and 7 ``sg13g2_nand2_1``), the run of ``make block``
after commit 954c759 (16-site latches) inserted the same 24 end taps and 14
row taps and 556 ``gentle_fill_1``, placed the latches in the N and FS
orientations at 50 % utilisation of a 2003 um2 core, and left 18, 3, 2, 1,
1 and then 0 detailed-routing violations after its iterations. The run
after commit f83457d, with the 18-site latches and their Liberty, placed 548
fills at 50 % utilisation, again with the latches in N and FS, and left 20,
1, 1 and then 0 violations. Its timing report gives a worst setup slack of
0.00 ns, because the paths through the transparent latches borrow time, and
0.40 ns of hold slack, for the record only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - B1
     - ``gentle_buf_2`` labelled its internal net ``n1`` on Metal1. A
       block's check of the cells inside it reads every label as a pin.
     - Only the storage nodes of the hardening study (``N1``, ``X2`` and
       so on) are labelled.
     - The routed check and ``signoff/first.toml``.
   * - B2
     - Run as a user's design (kind block, ``--only drc,lvs``), the block
       fails lvs for each gentle cell judged on its own, because the
       tapless cells' bodies are the substrate and a floating NWell. The
       same run passes the block's own comparison and finds no open well.
       At commit 1b63f44 ``gentle_dice_1`` also fails there because its
       labels N1 to N4 are read as pins that the schematic lacks.
     - None in the cells, which carry no ties by design and get no well
       labels (third review, T5). The routed check compares every body in
       the block and passes.
     - Pending (``first:lvs:inside/gentle_*``, a tool row).

Characterisation step
---------------------

``char/`` characterises ``gentle_inv_1``, ``gentle_buf_2`` and
``gentle_c2_1`` on the netlists that ``signoff extract`` writes, at tt and
ss, into ``views/lib/gentle_tt.lib`` and ``gentle_ss.lib``, and
``views/verilog/from_liberty.py`` writes the Verilog from the typical
library. ``make lib`` took 54 s on two workers in this step (40 tables).
The liberty, arcs and logic checks pass. The figures below come from this
step's characterisation runs and the signoff runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - C1
     - signoff moves one input at a time, so the C-element's output always
       goes from driven to off and back. Combinational arcs for A and B
       switching together failed the liberty check's senses ("A-Y is
       combinational negative_unate, and by the function Y falls as A
       rises").
     - The C-element carries three-state enable and disable arcs only,
       and the enable arcs carry its switching delay. When A and B switch
       together the output is 2 to 20% slower than the enable tables over
       most of the grid, and several times slower than either input's table
       at 1 ns input slews and the least load.
       Liberty cannot state that case, so a design must leave margin
       where both inputs can arrive together.
     - The liberty and arcs checks.
   * - C2
     - The enable arcs start from an output held at the other rail for
       1.5 ns, as signoff does. After a long hold the rise from A is 1 to
       14 ps later than the tables (35% at tt with a 1 ns input slew and
       the least load). After the output has floated for nanoseconds, as it
       does in use once the other input has switched, the rise is later
       still.
     - None in the tables. ``char/measure.py`` states the hold it
       assumes.
     - Not covered.
   * - C3
     - A C-element has no keeper, so its output does not move when it is
       turned off. Against a 10 kohm pull the series pair held Y at only
       0.55 V (high) and 0.38 V (low) at ss.
     - The disable arcs pull Y to the other rail through 100 kohm, where
       the held level stays within 5% of the rail. Their delay is the time
       for Y to move 10% of the supply and their transition the slew that
       follows, so both are set by the resistor and the load. At the
       slowest input slews the delay is negative, because the driver lets
       go before the input reaches half supply.
     - ``char/handcheck.py`` in ``make unit``: at the largest load and the
       fastest input, R (C_Y + C_L) ln(1/0.9) against the delay gives
       ratios of 1.09 (rise) and 1.12 (fall), and the 20 to 80% slew of
       the RC discharge gives 1.00 for both, within the check's factor of
       1.3.
   * - C4
     - The three-state output capacitance is measured with the driver off
       (2.996 fF at tt), and signoff does not simulate it.
     - ``char/handcheck.py`` sums the wiring on Y in the
       extracted netlist, the junctions of its drains graded over the
       swing, their overlaps and fringes, and, through the series device
       that the inputs turn on, its channel and the node beyond it,
       weighted by the share of the swing that the device passes. The
       mean of the two off states is 3.53 fF, a ratio of 0.85. On the
       Liberty of the latch views step (2.810 fF) and the layout that
       routes ``gentle_c2_1`` in 3 sites, ``make unit`` prints 3.414 fF, a
       ratio of 0.82.
     - ``char/handcheck.py`` and ``tests/test_handcheck.py``.
   * - C5
     - The C-element's Verilog was first written to hold its last driven
       value while the output is off. signoff's logic check failed it:
       "5 of 10 steps differ; first at step 1, after A=0 B=0, then A=1
       B=0: 1.200 and 0.000 V after 3.54 ns, and the model says 1 (at
       least 1.08 V)", the same at ss. The check pulls a floating output
       to each rail and expects z.
     - The Verilog is the three-state model that the Liberty states:
       ``assign Y = (A ^ B) ? 1'bz : (~A)``.
     - The logic check.
   * - C6
     - signoff's one-input sequences never show the C-element's output
       going straight from 0 to 1, so its arcs check does not simulate the
       C-element's energy.
     - ``char/handcheck.py`` compares the internal energy of a rise and a
       fall from A at the middle index point (3.780 fJ at tt) with the
       output node charged once, C_Y VDD^2 (4.314 fJ), a ratio of 0.88.
       In the latch views step ``make unit`` prints 4.000 fJ against
       4.046 fJ, a ratio of 0.99.
     - ``char/handcheck.py`` and ``tests/test_handcheck.py``.

Latch views
-----------

``char/`` characterises ``gentle_dice_1`` as a ``latch`` group (enable
CLK, data_in D) at tt and ss, and ``views/verilog/from_liberty.py`` writes
its Verilog with a ``$setuphold``. The figures below come from a
``make lib`` run from an empty build folder on the 16-site layout (after
commit 954c759), from signoff's arcs check on its Liberty, and from the
scratch runs named in each row. The 18-site layout of D6 moves the table
figures by under 2% (the README gives the cell's setup, hold and delays
from the run after commit f83457d); the rows were not run again on it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - L1
     - Behind the stated driver of D (1.55 kohm at tt) the latch writes
       much more slowly than from an ideal source: the D-to-Q rise at
       slew 0.15 ns and 0.01 pF is 0.528 ns against 0.282 ns, and the
       setup of D rising is 0.370 ns against 0.098 ns, in a scratch run
       of ``char/`` with D driven through 1 ohm.
     - The delay, energy and setup runs drive D through the driver
       (``char/cells.toml``).
     - ``char/handcheck.py``, which simulates the setup and the rise of Q
       from D and from CLK again from its own deck behind the driver.
   * - L2
     - signoff drives every input from an ideal source and has no key for
       a driver in front of one. Its arcs check finds the delays of
       ``gentle_dice_1`` 18 to 130% shorter than the tables, the slew of Q
       from D 5 to 6% shorter, and the setup of D rising too long (the
       cell still stores at 259 of 370 ps at tt). On the 1 ohm tables of
       L1 all 112 items pass.
     - None in the tables, which keep the driver.
     - Pending as tool rows (``gentle:arcs:gentle_dice_1/*``), with
       ``char/handcheck.py`` standing in.
   * - L3
     - Behind the driver, hold would be optimistic. In a scratch sweep at
       tt, D could rise 300 ps before the clock fell with the latch
       keeping 0, where with an ideal source it took the 1 at 100 ps.
     - Hold is searched with D driven directly.
     - signoff's hold items, which pass at both corners.
   * - L4
     - The setup and hold searches take about 250 runs of the cell at each
       corner, most of the latch's characterisation time.
     - Each table's searches share one ngspice session in pipe mode, so
       the models load once. Each point starts from a 16 ps bracket about
       a guess from the nearest point found, and only then from 128 ps.
       The runs end 1 ns plus 20 kohm times the load after the later edge.
       In a ``make lib`` from an empty build folder the stage took 133 s
       on two workers, 172 core-seconds of it for ``gentle_dice_1``.
     - ``char/`` prints the core-seconds of each cell.
   * - L5
     - At the setup of D rising at tt (0.370 ns, least load), Q took its
       value 262 ps after the clock fell in a scratch run, so Q came
       0.632 ns after D against 0.448 ns in the D-to-Q table.
     - None in the tables. The setup is the loss of the value, which
       signoff accepts, so a path that borrows time through the latch must
       allow for Q arriving up to about 0.2 ns later than the table near
       the setup.
     - Not covered.
   * - L6
     - ``views/lef/gentle_dice_1.lef`` gives D the direction OUTPUT,
       because ``gentle::directions`` takes every port on a drain or
       source for an output. D reaches only the write gates' diffusions.
     - Fixed. GENTLE's netlist reader takes each port's direction from
       the schematic's ``*.PININFO`` line (D:I), and falls back to the
       drain and source rule only for a port that the line leaves out.
     - ``gentle/tests/netlist.test`` (netlist-5.1, netlist-5.2),
       signoff's liberty pin items.

Fourth review
-------------

These cases concern the cells built from parts and the DICE latch with D
buffered inside the cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Fix, or the reason for none
     - Covered by
   * - P1
     - GENTLE labelled every inner net named like ``N2`` or ``X1``, so
       equal parts painted flat would carry one label text on several nets,
       which Magic joins into one net and LVS fails. The QNUTL's ``N6``,
       ``N8``, ``N10`` and ``N12`` would be inner nets of its parts, which
       ``signoff extract`` writes as ``x2_N2`` and so on, so the injector
       would find no ``N6``.
     - Fixed. A part's inner nets are renamed ``INSTANCE_NAME``
       (``x1_N1``) when it is painted, and only storage-node names are
       labelled. Every injected node is a port of its part and a named net
       of the cell, as ``N1`` to ``N4`` are ports of the DICE part.
     - ``gentle/tests/gentle.test`` (gentle-3.3: two equal parts, where
       ``tests/label_nets.py`` finds the labels A, VDD, VSS, X, x1_N1 and
       x2_N1 each on one net of the GDS), ``gentle/tests/parts.test``
       (parts-5.1), and the lvs of ``parts_buf`` and ``gentle_dice_part``
       in ``signoff/parts.toml``. The QNUTL's lvs and hit bench come with
       the QNUTL (steps 10 and 11) and are not built.
   * - P2
     - The tap pitch is 72 sites, so a row has 71 sites between taps and a
       wider cell cannot be placed. An estimate from the 18-site DICE latch
       put the QNUTL at 68 to 76 sites.
     - GENTLE stops past 71 sites with both figures and writes nothing.
       Neighbouring parts that both end on supply strips share them, but no
       strip has been shared in the cases drawn so far, because the gate
       contact pads of both parts come within ``M1_b`` of each other at an
       overlap of one site. The DICE part carries no output inverter and is
       15 sites wide. The QNUTL's goal of 64 sites is not reached yet,
       because the QNUTL is not drawn.
     - ``gentle/tests/gentle.test`` (gentle-3.1: a buffer drawn from a
       stated order with room is drawn at 71 sites and stops at 72, and
       likewise a fill cell), ``gentle/tests/parts.test`` (parts-4.1 and
       parts-4.2 for the strips). The QNUTL in the block is pending
       (step 10).
   * - P3
     - The DICE latch with D buffered inside the cell was in no step of the
       order of work, and it routed neither from GENTLE's search nor from
       eight stated orders of 16 to 23 sites.
     - The latch is to be built from parts: its input inverter, the DICE
       part and its output inverter. The DICE part
       (``cells/gentle_dice_part.sch``, 12 devices, with the write gates
       into N1 and N3) is drawn from ``cells/gentle_dice_part.order`` at 15
       sites, with N1 and N3 1.170 um apart and N2 and N4 1.530 um apart.
       GENTLE's report and ``hardening/spacing.py`` on its GDS give the
       same figures. The buffered ``gentle_dice_1`` comes next (step 7), so
       the case stays open there.
     - drc and lvs of ``gentle_dice_part`` in ``signoff/parts.toml``, and
       the ``dice_part`` row and spacing rows of the width table. The
       buffered latch is pending (``plan:cell:gentle_dice_1_parts``).
