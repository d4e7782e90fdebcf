Synthesiser
===========

GENTLE draws a cell from the transistor netlist of its schematic. Each
device is folded into fingers, the P and N fingers are paired into columns
with straight poly gates, and the columns are ordered for least width. The
diffusion contacts, gate pads and pins are then joined by horizontal Metal1
trunks in the channel between the P and N rows, with Metal2 for the pins and
for the jumpers that take a net over another. Every width, spacing and
enclosure comes from the rule table that ``gentle/rules.tcl`` loads from the
kit's ``sg13g2_tech_default.json``, and the rows, rails and tracks from the
slice template of ``tech/slice.tcl`` (9 tracks of 0.42 um on a 0.48 um
site). The synthesiser is Tcl that runs inside Magic 8.3 with the kit's
technology file, which paints the shapes and writes the views.

Running it
----------

``gentle/gentle.sh NETLIST RUNDIR [options]`` draws one cell. The netlist is
read with tclsh before Magic starts, so that its faults are reported without
Magic's start-up output. Magic then runs in RUNDIR, which holds
``drive.tcl``, ``magic.log`` and the views as they are written. The views
are copied to the output folder only once every one of them is written, so a
failed run leaves the views of an earlier run in RUNDIR and in the output
folder as they were.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Option
     - Effect
     - Default
   * - ``-out DIR``
     - output folder, which receives ``mag``, ``gds``, ``lef`` and
       ``gentle`` (the report)
     - ``build`` in RUNDIR
   * - ``-kind logic|tap|fill``
     - a cell from its transistors, or a tap or fill cell of rails and wells
     - ``logic``
   * - ``-sites N``
     - width of a tap or fill cell, in sites
     - 1
   * - ``-rules FILE``
     - DRC rule deck that the rule table is loaded from
     - the kit's ``sg13g2_tech_default.json``
   * - ``-order FILE``
     - stated column order (below), routed in place of the order search
     - searched
   * - ``-trials N``
     - routing trials for the cell
     - 400000
   * - ``-limit N``
     - most fingers for the exhaustive order search; a larger cell gets the
       bounded search
     - 8

``-sites``, ``-trials`` and ``-limit`` take a whole number of at least 1.
Every failure exits non-zero and prints its reason as the last line on
stderr.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - the cell is drawn and its views are in the output folder
   * - 1
     - the netlist, the rule deck or an option value is refused, the routing
       trials are spent, or no candidate routes
   * - 2
     - a usage error: a missing argument, an unknown option or an option
       without a value

Input netlist
-------------

The netlist is the LVS form that ``cells/export.sh`` writes from the
schematic: one ``.subckt`` with its ports, and M devices of
``sg13_lv_nmos`` and ``sg13_lv_pmos`` with ``w``, ``l``, ``ng`` and ``m``.
Sizes take SPICE suffixes and must lie on the 0.005 um grid. Port
directions are read from xschem's ``*.PININFO`` comment; a port without one
is an output where it reaches a drain or source, else an input. Control
lines other than ``.subckt``, ``.ends`` and ``.end``, a second
``.subckt``, X instances and other models are refused with the line number.

Shapes
------

Placement and routing work on shapes, each a Tcl list
``{layer net x0 y0 x1 y1}`` in Magic's internal units (0.005 um), with
(0, 0) at the left end of the VSS rail's centre line. Every shape that the
router adds is kept clear of the others by the kit's spacing rules before it
is accepted, so a placement either routes clean or is rejected.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Layer
     - Magic type
     - Drawn for
   * - ``ndiff``, ``pdiff``
     - ``ndiff``, ``pdiff``
     - finger diffusion
   * - ``gate``, ``poly``
     - ``poly``
     - gate lines and gate pads
   * - ``ndiffc``, ``pdiffc``
     - ``ndiffc``, ``pdiffc``
     - diffusion contacts
   * - ``polycont``
     - ``polycont``
     - gate pad contacts
   * - ``m1``
     - ``metal1``
     - rails, straps, trunks, pad landings
   * - ``via1``
     - ``via1``
     - Metal1 to Metal2; painted a border wider than the cut, because Magic
       writes the cut that border inside the paint
   * - ``m2``
     - ``metal2``
     - pins, jumpers and drops
   * - ``ntap``, ``ptap``, ``ntapc``, ``ptapc``
     - ``nsubdiff``, ``psubdiff`` and their contacts
     - the ties of ``gentle_tap``

The NWell and the pSD band are painted from the template, not from shapes.

Stages
------

The stages run in this order. Each count that bounds a stage is a variable
at the top of its namespace, beside the cell's routing trial count.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Stage
     - What it does
     - Bound
   * - Fingers
     - Folds each device into equal fingers that fit its row, from ``ng``
       upward, and stops where a finger would fall under ``Act_a``.
     - the device's width
   * - Columns
     - Pairs P and N fingers into columns: gate and diffusion nets alike
       first, then diffusion, then gate, then any.
     - none
   * - Order search
     - Orders the columns and turns the fingers so that neighbours share
       diffusion, and keeps the narrowest orders, mirror images and
       exchanged fingers of one device counted once. Up to ``-limit``
       fingers the search is exhaustive. Beyond it, Euler trails through
       each row's diffusion start a seeded search of local moves.
     - ``seed`` 20261220, ``moves`` 40,000 shared by the starts, ``keep``
       12 orders
   * - Estimate
     - Counts the Metal1 heights that the best order needs at its worst
       contact place or gate, and the Metal2 pieces against the pin
       columns. It goes in the report only.
     - none
   * - Candidate queue
     - Takes the orders, then each widened by one and by two sites with the
       room put in each gap in turn and then at either end, cheapest first.
       The first that routes is drawn.
     - ``-trials``
   * - Fixed shapes
     - Draws diffusion, gate lines, diffusion contacts and the straps of
       supply contacts to the rails, and lists the gate runs that share a
       poly bar.
     - none
   * - Terminals and pads
     - Lists each signal net's terminals: its contacts, the links of a P
       and an N contact at one place, and its gate runs, each with the
       places for its pad kept ``Gat_b`` from other gate lines.
     - none
   * - Jumpers
     - Takes a net over another on Metal2 where a contact cannot reach its
       trunk on Metal1, on a pin column where it can.
     - ``jumper_steps`` 5,000 for each search
   * - Pins
     - Gives each port a Metal2 pin on the free column nearest its net's
       middle.
     - none
   * - Segments and constraints
     - Makes one trunk segment a net, or with doglegs one between each two
       neighbouring terminals, and the vertical constraints between them.
       Where the constraints hold a cycle, other pad places are tried.
     - ``untangle_tries`` 243 sets
   * - Track assignment
     - Gives each segment a height, by the variants below, and checks the
       whole cell for spacing and Via1 enclosure.
     - as the variant
   * - Metal1 area
     - Grows a piece of each group of a net's Metal1 that falls under
       ``M1_d``.
     - none

Each stage is a file of procs, with a tcltest file of the same name in
``gentle/tests`` (``route/fixed.tcl`` has ``route_fixed.test``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Stages
   * - ``gentle/netlist.tcl``
     - input netlist
   * - ``gentle/place.tcl``
     - fingers, columns, order search, stated order
   * - ``gentle/route/estimate.tcl``
     - estimate
   * - ``gentle/route/driver.tcl``
     - candidate queue (``route_candidates``), the variants of one
       placement (``RoutePlacement``) and Metal1 area
   * - ``gentle/route/fixed.tcl``
     - fixed shapes and pad places
   * - ``gentle/route/pins.tcl``
     - terminals, jumpers and pins
   * - ``gentle/route/segments.tcl``
     - segments and constraints
   * - ``gentle/route/tracks.tcl``
     - left-edge fill, backtracking, untangling and the choice search
       (``AssignTracks``)
   * - ``gentle/route/geometry.tcl``
     - the spacing and Via1 enclosure tests that every stage uses
   * - ``gentle/paint.tcl``
     - painting, port labels and the LEF abstract

Each candidate is tried with these variants in turn, until one routes.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Variant
     - Heights chosen by
     - Bound
   * - whole trunks, then doglegs; Metal1 links, then jumpers; top down,
       then bottom up
     - the constrained left-edge fill, then, top down only, backtracking
       over the heights
     - ``backtrack_steps`` 20,000 for each backtrack
   * - choice search, without and with jumpers
     - each segment chooses a height and, for each contact it serves, a
       Metal1 strap or a Metal2 drop that other trunks pass under; the
       segment with the fewest choices left goes next. The contacts give up
       one height step (0.07 um) at their channel end.
     - one trial for every clash test
   * - choice search with short supplies
     - as above, with every supply contact cut to one contact at its rail
       end, so that trunks can run in the rows
     - as above
   * - choice search with moves
     - as above, and each segment also moves one of its gate pads or its
       pin to another column within a site of its terminals
     - ``move_steps`` 10,000 for each placement

Every trial of every stage is counted against the cell's ``-trials``, one
for each height or place tried for a segment or a jumper and one for each
clash test of the choice search. When the count is spent GENTLE stops and
writes nothing, with a message that names the cell, the count and the best
channel density among the placements tried.

Stated order
------------

``-order FILE`` states the column order of a cell. Each line is a column,
``P LEFT N LEFT``, each half a finger named ``DEVICE`` or ``DEVICE.INDEX``
with the net on its left, or ``- -`` for a half left empty. ``room N``
between two columns puts N sites more between them, and ``#`` starts a
comment. Every finger must be used exactly once. The stated order is the one
candidate, widened and routed like any other. Only ``gentle_dice_1`` states
one (``cells/gentle_dice_1.order``), because no order from the search
routes.

Report
------

``gentle/NAME.txt`` in the output folder holds one fact a line.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Line
     - Content
   * - ``cell``, ``netlist``, ``rules``, ``cuts``
     - the inputs that the run read
   * - ``fingers``, ``columns``, ``candidates``, ``widths found``
     - the placement, and the widths of its candidates in sites
   * - ``search``
     - the bounded search's counts, where it ran
   * - ``estimate metal1``, ``estimate metal2``
     - the estimate of the best order
   * - ``candidate N``
     - why a candidate that was tried before the chosen one failed
   * - ``routed at try``, ``routing trials``
     - the candidate drawn, and the trials spent of the count
   * - ``chosen``
     - the column order, each finger as ``DEVICE/INDEX/LEFT``
   * - ``width``, ``net ... trunk``, ``metal2``
     - the width, each trunk's height and pin, and each Metal2 run
   * - ``area``, ``area with tap share``
     - the outline's area, and with one ``gentle_tap`` every 72 sites
