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
   * - ``-orders DIR``
     - folder that holds the stated orders of the parts (``PART.order``) of
       a cell built from parts
     - ``cells`` of the project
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
       trials are spent, no candidate routes, the cell is past the width
       limit, or the parts of a cell find no Metal3 tracks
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
lines other than ``.subckt``, ``.ends`` and ``.end``, other elements and
other models are refused with the line number. A second ``.subckt`` and X
instances are read only in a cell built from parts (below).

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
   * - ``via2``
     - ``via2``
     - Metal2 to Metal3 in a cell built from parts, painted a border wider
       than the cut as ``via1`` is
   * - ``m3``
     - ``metal3``
     - trunks between parts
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
   * - ``gentle/parts.tcl``
     - cells built from parts: drawing the parts, shared strips, the order
       search and the Metal3 trunks
   * - ``gentle/spacing.tcl``
     - the diffusion spacing of the report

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
candidate, widened and routed like any other. ``gentle_dice_1`` states one
(``cells/gentle_dice_1.order``), because no order from the search routes.
The DICE part ``gentle_dice_part`` states one too
(``cells/gentle_dice_part.order``), with room between the write gates so
that its flipping pairs are kept apart.

Width limit
-----------

A row cell must fit between two ``gentle_tap`` of a row, so it can be at
most 71 sites wide at the template's tap pitch of 72 sites. The limit holds
for logic, tap and fill cells and for cells built from parts. A wider cell
stops with both figures, and nothing is written::

   gentle: buf is 72 sites wide, past the 71 sites between two taps of a row (one gentle_tap every 72 sites); nothing written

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
   * - ``diffusion spacing A B X um``
     - for every pair of storage nodes (``N1``, ``X2``, ``x1_N1`` and so
       on) that both reach diffusion, the least straight-line distance
       between their diffusions. The diffusion is cut at the gates, and each
       piece takes the net of the contact on it.
   * - ``area``, ``area with tap share``
     - the outline's area, and with one ``gentle_tap`` every 72 sites

Cells built from parts
----------------------

A cell can be built from parts, each an instance of another schematic of
the project. GENTLE draws each distinct part once, as it would draw a cell,
paints the parts side by side into one flat cell in a single slice, and
joins the nets that pass between parts on horizontal Metal3 trunks inside
the cell. A net that stays inside one part does not leave it.

Input
~~~~~

The schematic places the symbols of the project's own schematics, which are
kept in ``cells`` (``gentle_inv_1.sym``, ``gentle_dice_part.sym``).
``cells/export.sh`` takes the bare name of a schematic in ``cells`` or a
path to a ``.sch`` file in any folder, and appends ``cells`` to xschem's
library path so that those symbols are found. In the netlist the first
``.subckt`` is the cell, which holds X instances only, and every later
``.subckt`` is a part, which holds M devices only. A part is read as a flat
cell would be, with its own ``*.PININFO``, and an instance's nets are matched
to its part's ports in order. The reader refuses the cases below with the
line and the part or instance named.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Netlist
     - Refused because
   * - a second ``.subckt`` after a cell that places no parts
     - a flat cell is one ``.subckt``
   * - devices and X instances in one cell
     - a cell is either devices or parts
   * - an instance of a ``.subckt`` that is not in the file, such as
       ``sg13g2_inv_1``
     - kit cells cannot be parts
   * - an ``XM`` card of ``sg13_lv_nmos`` or ``sg13_lv_pmos``
     - it is the simulation form of a kit device
   * - an instance inside a part, or one of the cell itself
     - a part holds devices only
   * - parameters on an instance or a ``.subckt`` line
     - parts take none
   * - a node count other than the part's port count
     - the nets cannot be matched
   * - a part's ``VDD`` or ``VSS`` on another net, or on a supply that is
       not a port of the cell
     - parts take the cell's supplies
   * - a part with no devices, with no ``.ends``, defined twice, named as
       the cell, or used by no instance
     - each part is drawn from its own devices
   * - two instance or device names that differ only in case
     - SPICE names are not case-sensitive

Drawing the parts
~~~~~~~~~~~~~~~~~

Each distinct part is drawn once, with the run's ``-trials`` and ``-limit``
applied to it alone. Its column order is read from ``PART.order`` in the
folder of ``-orders`` where that file exists, and is otherwise found by the
order search. The cell's own ``-order`` is not used. Every port of a part
other than the supplies must get a Metal2 pin.

The parts are painted flat, left to right in the chosen order, and the
rails of neighbours join into one. A part's ports take the nets of the cell
that the instance joins them to. Its inner nets are renamed
``INSTANCE_NAME`` (``x1_N1`` for ``N1`` of instance ``x1``), which is how
``signoff extract`` names the nets of a flattened schematic.

Shared supply strips
~~~~~~~~~~~~~~~~~~~~

The ends of a part are its outermost P and N diffusion contacts on each
side. Where a part ends on a ``VDD`` contact in the P row and a ``VSS``
contact in the N row, and its right neighbour begins the same way, the
neighbour is moved left by whole sites, the most first, and the first
overlap with a clean seam is kept. The seam must pass the router's clash
test and also the spacings that the router never meets between its own
columns: ``Act_b`` between diffusions that no bridge joins, ``Cnt_b``
between contacts, ``Cnt_f`` between a contact and a gate, and ``Gat_d``
between one part's poly and the other part's diffusion. The two strips
are then joined by a diffusion bridge in each row, and by a Metal1 bridge
where their straps are closer than ``M1_b``.

No strip has been shared in the cases drawn so far:
``tests/cases/parts/shared.spice`` (an inverter with its supplies on the
right, beside ``gentle_inv_1``) and, in a probe, ``nand2`` followed by
``gentle_inv_1``. At an overlap of one site the gate contact pads of both
parts sit in the channel within ``M1_b`` of each other.

Metal3 trunks
~~~~~~~~~~~~~

The Metal3 tracks lie at y = 0.42 um steps from 0.42 to 3.36 um, which are
the eight tracks of the block's Metal3 grid clear of both row edges. Every
net that joins two or more part pins gets one trunk on one track. The trunk
ends ``Vn_a``/2 + ``Mn_c1`` beyond the centres of the outer pins, a Via2 is
placed on each pin, and each pin's Metal2 is grown to cover the via with
``Vn_c1`` at its ends. A pin can grow only within the room that other nets'
Metal2 leaves in its column (``Mn_b``), and no nearer the slice's top or
bottom than half of ``Mn_b``. Trunks on one track are kept ``Mn_b`` apart.

A net takes, among the tracks that all its pins reach, the one that needs
the least added Metal2, because every added piece loads the net. The
assignment looks first for a solution with as few distinct tracks as the
density (the most trunks over one point, a gap under ``Mn_b`` counting as an
overlap), then with one more, up to eight. A trunk that would come nearer a
cell side than half of ``Mn_b`` is refused, because the neighbouring cell
may have a trunk on the same track. A part pin in the cell's first or last
pin column therefore cannot end a trunk, because the trunk would end 0.095
um from the side.

Every port of the cell also needs a landing, so that a block can reach it
with a Via2. One of its pins, tried from the left, must reach a track where
no trunk comes within ``Mn_b`` of the Metal3 of a Via2 placed there. That
pin is grown to the track and carries the port's label.

Once the order is chosen, the grown pins, the Via2 and the trunks of every
two nets are checked against ``Mn_b`` (Metal2 and Metal3) and ``Vn_b``
(Via2), and the run stops with both shapes named where a pair is nearer.

Order search
~~~~~~~~~~~~

Part orders are ranked by three figures in turn: whether the order is wider
than the width limit, the density of its trunks, and its width in sites. Up
to 8 parts every order is ranked. Beyond that a bounded search starts from
the netlist's order and makes 20,000 moves from seed 1, each swapping two
parts or moving one part to another place, and keeps a move whose figures
are no worse. Every order that it meets is ranked.

The best 200 orders are kept, and the tracks are assigned to them in turn.
An order's density is the fewest tracks it can use, so this stops at the
first order whose figures cannot beat the best order assigned so far.
The order drawn is the one with the fewest tracks, then the fewest sites.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Variable of ``gentle::parts``
     - Use
     - Value
   * - ``exhaustive_parts``
     - parts for which every order is ranked
     - 8
   * - ``order_moves``, ``order_seed``
     - the bounded search
     - 20,000, 1
   * - ``kept_orders``
     - orders given to the track assignment
     - 200
   * - ``assign_steps``
     - steps of the track assignment for one order
     - 100,000

Views and labels
~~~~~~~~~~~~~~~~

The LEF of a cell built from parts is written without Magic's ``-hide``, so
that each trunk is an obstruction as drawn and a block router can reach the
ports between the trunks. Ports are labelled on their pins. The storage
nodes that the hardening study injects into (``N1``, ``X2`` and so on) are
labelled on their widest Metal1 shape, and a part's inner storage nodes are
labelled by their flattened names (``x1_N1``). No other internal net is
labelled.

``tests/label_nets.py`` extracts the nets of a GDS with KLayout and fails
where one label text lands on two nets, where one net carries two texts, or
where a text is on no metal. ``gentle.test`` (gentle-3.3) runs it on
``tests/cases/parts/equal.spice``, two equal parts that each hold an inner
``N1``.

Report and stops
~~~~~~~~~~~~~~~~

A cell built from parts gives these lines in place of those of the column
search and routing.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Content
   * - ``parts``, ``part INSTANCE PART``
     - the count of instances, and each with its part
   * - ``drawn PART``
     - each distinct part's width, whether it was drawn from
       ``PART.order`` or from its own search, and its routing trials,
       followed by the part's own report indented as ``PART: LINE``
   * - ``order search``
     - exhaustive or bounded, with the count of orders ranked
   * - ``orders tried``, ``order tried``
     - the count of orders given to the track assignment, and for each its
       width and tracks, or why it failed
   * - ``order chosen``
     - the instances from left to right
   * - ``metal3 tracks N of 8``
     - the distinct tracks used
   * - ``net NET metal3 y Y x X0 to X1``
     - each trunk
   * - ``port PORT pin x X reaches free metal3 y Y``
     - each port's landing, on the pin that carries its label
   * - ``trials``
     - the routing trials of the parts and the orders tried
   * - ``width``
     - the width in sites

The run stops and writes nothing in the cases below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Message
     - Cause
   * - ``gentle: NAME: no order of its parts joins them on the 8 Metal3
       tracks of the slice; the best needs N tracks over one point; nothing
       written``
     - no order finds tracks, and the best-ranked order has more trunks
       over one point than the slice has tracks
   * - ``gentle: NAME: no order of its parts joins them on Metal3 (...);
       nothing written``
     - no order finds tracks and landings; the first four ``order tried``
       reasons are given
   * - ``parts: port PORT of NAME joins no part``
     - no instance joins the port to a part
   * - ``parts: part PART: port PORT has no Metal2 pin``
     - a part was drawn without a pin for that port
   * - ``gentle: NAME is built from parts, so it must be a logic cell, not
       a fill``
     - ``-kind tap`` or ``-kind fill`` was given
   * - ``gentle: NAME is N sites wide, past the 71 sites between two taps
       ...``
     - the width limit
