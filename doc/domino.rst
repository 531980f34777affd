Domino cells in the Liberty
===========================

A domino cell (kind ``domino`` in ``cells/NAME.toml``) precharges every output low while its clock
is low and evaluates while the clock is high. Its ``clock`` names the clock pin, ``precharge`` is
``"!CLK"``, and ``legal`` names each pair of rails as ``!(P&P_N)``: a pair is complementary or
both low, and a rail only rises during evaluation. The functions are written in positive literals
of the rails and gated by the clock, and each output's ``function`` in the Liberty is the same
expression. ``targe char`` characterises a domino cell from the same extracted netlist as any
other cell, on the 5 x 5 grid of ``[char.grid.domino]`` in ``spec/spec.toml``, with points added
where a table bends. The thresholds are those of every TARGE library: delay at 50 % of vdd, slew
from 20 % to 80 %, and a straight-ramp driver.

Groups of a domino cell
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 22 28

   * - group
     - pin
     - related_pin
     - kind
     - tables
   * - evaluation and precharge
     - each output
     - the clock
     - ``combinational``, ``positive_unate``
     - ``cell_rise`` and ``rise_transition`` (evaluation), ``cell_fall`` and ``fall_transition``
       (precharge), ``rise_power`` and ``fall_power``
   * - data arc
     - each output
     - each rail that raises it
     - ``combinational``, ``positive_unate``, with ``when`` and ``sdf_cond`` where the output has
       more than one path from the rail
     - ``cell_rise``, ``rise_transition`` and ``rise_power`` only
   * - setup
     - each rail
     - the clock
     - ``setup_rising``
     - ``fall_constraint`` over ``constrained_pin_transition`` (the rail) by
       ``related_pin_transition`` (the clock), 3 x 3
   * - hold
     - each rail
     - the clock
     - ``hold_rising``
     - ``fall_constraint``, as setup
   * - low pulse
     - the clock
     -
     - ``clock : "true"``, ``min_pulse_width_low``
     - one value

Leakage is given for every legal input state: the clock at either level, and each pair in each of
its three states (54 states for drd_fa_1). Each state is an operating point, and the characteriser
stops if an output there is more than ``settle_pct`` of vdd from the level its function gives,
since a dynamic node that the solver lets fall would give another state's leakage. Pin
capacitance is charge over swing at the grid's middle point: the clock's over its rise and fall in
the clock's transient, a rail's over its rise during evaluation and its fall in the next
precharge.

Clock arcs
----------

In the clock's transient the data are set before the clock rises, the clock rises, the outputs
settle, and the clock falls. The rise gives the evaluation arc, the fall the precharge arc. Every
legal data state that raises an output is simulated at the grid's middle point and its four
corners, counting states with a pair both low. For each output and edge the slowest state at the
middle point is kept for the Liberty, and the fastest is kept beside it. Each must hold its place
at the four corners to within ``bend_pct`` or ``bend_ps``, or the characterisation stops and
names both states and the corner. The kept states are then simulated over the whole grid.

Data arcs
---------

A rail's arc is its rise while the clock is high and its partner low, with the other rails held.
The clock rises first, at the grid's smallest slew, and the rail rises after the dynamic nodes
have settled (``settle_ns``), or after the outputs' settling window where the clock alone raises
an output. An output's paths from the rail are the prime implicants of its function that contain
the rail. The side states are grouped by the paths they complete, and each group is one timing
group whose ``when`` is the shortest product of side rails that holds in the group and in no other
legal side state (``B&!CI`` and ``!B&CI`` for A to CO). An output with a single group has no
``when``. Within a group the slowest state is found and checked as for the clock.

Setup and hold
--------------

Setup is the time from a rail's fall (50 %) to the clock's rise (50 %) for which the evaluation
still sees the rail low. Hold is the time from the clock's rise to the rail's fall for which the
evaluated result still stands. Both are ``fall_constraint`` tables of the rail, and either may be
negative. A search passes where every output that should end high ends within 30 % of its swing of
vdd, and every output that should stay low never passes 50 % and ends within 30 % of ground, the
bounds by which sign-off's arcs check judges a constraint.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - grid
     - the first, middle and last slews of ``[char.grid.domino]``, rail by clock
   * - load
     - the grid's smallest, on every output
   * - side state
     - the complementary code of the other pairs, among those in which the rail decides an output,
       with the greatest value at the grid's middle point
   * - window
     - from the two ramps apart by 10 ps (``MARGIN_PS``) to the rail still fully high for the
       outputs' settling window at that load (``settle_ns`` and ``settle_ns_per_pf``) after the
       clock has fully risen
   * - search
     - both ends first, one passing and one failing, then ``search_halvings`` (6) halvings in one
       ngspice session
   * - value
     - the last value that passed, within window / 64 of one that failed

A window that does not bracket the edge stops the characterisation with an error that names the
cell, corner, slews, load and side state. The value is the edge itself with no margin, since
sign-off requires the cell to work at it and to be disturbed 30 % short of it.

The Verilog view (``targe views``) writes each rail's pair as one timing check in the specify
block, ``$setuphold (posedge CLK, negedge A, setup, hold)``, each limit the ``fall_constraint`` at
the middle of its 3 x 3 table; a data arc's path takes its ``cell_rise`` for both edges.

min_pulse_width_low
-------------------

``min_pulse_width_low`` is the least clock low time, from the 50 % point of its fall to that of its
rise, after which every output is within 10 % of its swing of ground when the clock starts to rise
again, and the next evaluation is right. Every output carries the grid's largest load (the
output's ``max_capacitance``), and clock and data take the grid's smallest slew, at which the
precharge pfets have the least time outside the 50 % points. The clock first evaluates a data code
and the outputs settle; the clock falls, the data move to the complementary code, and the clock
rises again after the searched low time. The codes are chosen so that between them they raise
every output (all true rails high and all complements high for drd_fa_1), and the greater of
their values is written. Sign-off does not simulate this attribute. tests/test_domino.py holds it
to a hand estimate of the output inverter's fall.

Fastest side states
-------------------

``targe char`` writes the fastest side state of each clock arc beside each corner's Liberty, as
``build/lib/tN/LIBRARY_CORNER.fastest.json`` (for example
``build/lib/t8/targe_t8__tt_025C_1v80.fastest.json``), for hold analysis of a block. A library
without domino cells has no such file. Times are in ns and loads in pF.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - key
     - contents
   * - ``library``, ``corner``, ``thresholds``
     - as in the Liberty
   * - ``cells``
     - for each domino cell, a list of its clock arcs
   * - ``related``, ``output``
     - the clock and the output
   * - ``index_1``, ``index_2``
     - the clock's slew and the output's load, as in the Liberty's table of the same arc
   * - ``cell_rise``, ``rise_transition``
     - evaluation delay and slew in the fastest state
   * - ``cell_fall``, ``fall_transition``
     - precharge delay and slew in the fastest state
   * - ``side_state``, ``slowest_side_state``
     - the data state of each edge, fastest and as written in the Liberty
