Hardening study
===============

The hardening study strikes named storage nodes of the extracted
``gentle_dice_1`` with current pulses and judges whether Q keeps the value
it held before the hit. The signoff bench ``dice_hits`` hits every node list
of ``hardening/lists/dice.toml`` with the full charge, at every corner and
on signoff's own extraction. ``make hardening`` searches the critical charge
of every list and measures the spacing of the injected pairs in the GDS.

The paper cited below is A. Yan et al., "Novel Quadruple-Node-Upset-Tolerant
Latch Designs with Optimized Overhead for Reliable Computing in Harsh
Radiation Environments".

Injector
--------

ngspice cannot connect a source to a node inside a subcircuit instance, so
the injector copies the cell's subcircuit from the extracted netlist as
``gentle_dice_1_hit`` and adds the sources inside the copy. Each hit node
gets a current source in series with a 0 V source. The current pulls the
node towards the rail opposite its stored level, so a node at 1 is
discharged to ground and a node at 0 is charged from ground.

The pulse is the double exponential I(t) = I0 (exp(-t/tf) - exp(-t/tr)),
which carries I0 (tf - tr). It is written as a piecewise-linear source of 64
corners, spaced geometrically from tr/4 to 10 tf, where the current returns
to zero. ngspice places a time point on every corner, so the charge does not
depend on the time step. An EXP source, which forces no time points,
delivered half its charge at a 10 ps step.

The charge is held to 2% of the stated value twice. The corners are
integrated before the run, so a pulse written with too few corners is
refused. After the run, the current of the 0 V source is integrated over the
pulse, and a run whose delivered charge is further off fails the bench or
the study. At the bench's 10 ps step the shapes deliver 0.21% (``paper``) and
0.14% (``slow``) over the stated charge, which is the error of the corners
themselves.

Pulses
------

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 12 12 50

   * - Shape
     - tr
     - tf
     - Hit charge
     - Ceiling
     - Basis
   * - ``paper``
     - 0.1 ps
     - 3.0 ps
     - 45 fC
     - 45 fC
     - The paper, Section 3.2.
   * - ``slow``
     - 5 ps
     - 50 ps
     - 45 fC
     - 45 fC
     - In a 130 nm bulk junction much of the charge is collected by
       diffusion from the substrate for tens of picoseconds after the prompt
       drift current. Over that time the restoring devices remove part of
       the charge while it arrives, so this shape gives the higher critical
       charges.

The hit charge is the charge of every bench run. The ceiling bounds the
critical-charge search.

Each run
--------

Each run is one ngspice deck holding one latch, with a 10 ps time step and
6 fF on Q.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Time
     - Event
   * - 0
     - CLK is high, NCK low and D at the value to be stored, so the
       operating point is the transparent latch holding it.
   * - 0.3 ns
     - CLK falls and NCK rises, with 100 ps edges. The latch holds.
   * - 0.8 ns
     - D moves to the opposite value, so the write gates, now off, leak
       towards it.
   * - 1.5 ns
     - The hit starts. Q and every hit node are read.
   * - 11.5 ns
     - The hold window ends and Q is judged.

Q reads 1 above 0.9 VDD and 0 below 0.1 VDD. A run is lost when Q does not
read the stored value at the end of the window, or already did not at the
hit. A hit node that sits on the wrong side of VDD/2 at the hit stops the
run, because the list file's stored level would then drive it the wrong way.

Node lists
----------

With Q = 1 the latch holds N2 = N4 = 1 and N1 = N3 = 0. With Q = 0 every
node holds the complement. Every list is run in both states.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Nodes
     - Expected
     - Figure
     - Paper
   * - N1, N2, N3, N4, one at a time
     - Q holds
     - ``single_q_errors``
     - Section 3.2, single-node upsets on N1 to N4. Section 4, Table 2
       (the DICE tolerates a single-node upset).
   * - N1, N3
     - Q flips
     - ``n1n3_states_lost``
     - Section 3.2, case D3. Appendix, case Q3 (a DICE cannot recover
       from an upset of two non-adjacent nodes). Section 4, Table 2.
   * - N2, N4
     - Q flips
     - ``n2n4_states_lost``
     - Section 3.2, case D3, by symmetry. Appendix, case Q3.

Signoff bench
-------------

``dice_hits`` is a command bench (``python3 -m hardening.bench``) with
``cell = "gentle_dice_1"``, so signoff runs it at tt and ss on its own
extraction. It makes 24 runs at each corner and prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Figure
     - Counts
     - Row
   * - ``single_q_errors``
     - runs of the single-node lists, over both shapes and both states,
       that lost Q
     - ``dice_single_hits``, at most 0
   * - ``n1n3_states_lost``
     - stored states in which N1, N3 lost Q, under the shape that lost
       fewer
     - ``dice_pair_n1n3``, at least 2
   * - ``n2n4_states_lost``
     - the same for N2, N4
     - none
   * - ``charge_error_pct``
     - the largest delivered-charge error of the runs
     - none

Results of ``signoff run`` after commit ``f83457d``:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - ``single_q_errors``
     - ``n1n3_states_lost``
     - ``n2n4_states_lost``
     - ``charge_error_pct``
   * - tt
     - 0
     - 2
     - 2
     - 0.207
   * - ss
     - 0
     - 2
     - 2
     - 0.207

Critical charge
---------------

The critical charge of a list is the least charge, put on each of its nodes,
that flips Q. It is found on the grid ceiling / 2\ :sup:`8` (0.176 fC). The
ceiling is run first, and a list that holds there is reported as not upset.
Otherwise eight halvings follow, one run each, and the least grid charge
that flipped is reported. The flip is taken to be monotonic in the charge.
A list that flips already at the first grid step is reported as such,
because its critical charge may lie lower.

Made by ``make hardening`` at commit ``f83457d`` (176 runs, 86 s on two
workers):

.. list-table::
   :header-rows: 1
   :widths: 20 10 17 17 18 18

   * - Nodes
     - Q
     - tt, ``paper``
     - tt, ``slow``
     - ss, ``paper``
     - ss, ``slow``
   * - N1
     - 1, 0
     - not upset
     - not upset
     - not upset
     - not upset
   * - N2
     - 1, 0
     - not upset
     - not upset
     - not upset
     - not upset
   * - N3
     - 1, 0
     - not upset
     - not upset
     - not upset
     - not upset
   * - N4
     - 1, 0
     - not upset
     - not upset
     - not upset
     - not upset
   * - N1, N3
     - 1
     - 8.61 fC
     - 14.06 fC
     - 7.73 fC
     - 10.37 fC
   * - N1, N3
     - 0
     - 8.96 fC
     - 9.67 fC
     - 8.44 fC
     - 8.09 fC
   * - N2, N4
     - 1
     - 8.44 fC
     - 10.20 fC
     - 7.56 fC
     - 8.79 fC
   * - N2, N4
     - 0
     - 8.79 fC
     - 14.59 fC
     - 7.73 fC
     - 11.07 fC

"Not upset" holds up to the 45 fC ceiling in both states. The least
critical charge of the cell is 8.44 fC at tt and 7.56 fC at ss (``paper``,
N2, N4, Q = 1), and 9.67 fC and 8.09 fC with the ``slow`` shape (N1, N3,
Q = 0).

Hand check
----------

The critical charge of N1, N3 at tt with the ``paper`` shape and Q = 1 is
compared with C VDD. A pair flips the latch only once its slower node has
flipped, so C is that of N1, the node of the pair with the larger
capacitance (it also drives the output inverter). The hand sum reads the
extracted netlist and the kit's PSP parameters. It counts the wiring, the
junctions averaged over the swing, the overlaps and fringes, and the gates
that N1 drives, whose channel counts only for the share of the swing above
the threshold (0.5 V). The figures must agree within a factor of 1.3 either
way, so a factor of two fails.

Made by ``make hardening`` at commit ``f83457d``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - C of N1
     - 8.15 fF (wiring 2.27, junctions 0.22, overlap and fringe 0.27,
       gates 5.40)
   * - Hand value, C times 1.20 V
     - 9.78 fC
   * - Simulated critical charge
     - 8.61 fC
   * - Ratio
     - 0.88

Node spacing
------------

``hardening/spacing.py`` (KLayout Python) follows each net from its label on
Metal1 or Metal2 through Via1, Metal1 and the contacts to the diffusion that
is left when the gates are cut out. It reports the least distance between
the diffusions of the two nets of every injected pair.

Made by ``make hardening`` at commit ``f83457d``, from
``build/gds/gentle_dice_1.gds``:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pair
     - Least distance
     - Between
   * - N1, N3
     - 1.530 um
     - the N drains of the N1 and N3 drivers
   * - N2, N4
     - 1.170 um
     - the N drain of the N2 write gate and the N drain of the N4 driver,
       two sites of room apart

The two sites of room between the write gates and the storage columns are
stated in ``cells/gentle_dice_1.order``. Without them the two drains were
neighbouring islands 0.210 um apart, at the kit's least active spacing,
where a single strike between them can collect on both nodes of a pair
that flips the latch.

Faults
------

The cut-gate fault (``tests/faults/cut_feedback_gate.patch``) cuts the gate
line that the N1 driver's N device shares with the N3 driver's P device, and
leaves the N half (the N gate of the N1 inverter) without a contact, while the
schematic stays as it is. In a run of ``signoff run --only lvs,spec`` on a copy
with the patch applied, after commit 13630c9, lvs found the floating gate net
and ``dice_single_hits`` read 4 at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Entry
     - Must fail
     - Result
   * - ``cut_feedback_gate``
     - lvs
     - caught
   * - ``cut_feedback_gate_hits``
     - ``spec:dice_single_hits``
     - caught

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make hardening``
     - extracts ``gentle_dice_1``, runs the critical-charge study
       (``build/hardening/critical_charge.txt``) and the spacing
       (``build/hardening/spacing.txt``), on two workers
       (``HARDENING_JOBS``)
   * - ``signoff sim signoff/gentle.toml dice_hits``
     - runs the bench alone and prints its figures
   * - ``python3 tests/test_hardening.py``, ``tests/test_spacing.py``
     - unit tests, run by ``make unit``

Every ngspice run has its own folder, under
``build/hardening/qcrit/CORNER/SHAPE/LIST/qSTATE/runK`` for the study and
under signoff's bench folder for ``dice_hits``. Each folder holds the deck
``hit.cir`` and ``ngspice.log``. The study writes a start-up file with one
thread and the kit's OSDI models in every folder, and the bench uses the one
that signoff sets.
