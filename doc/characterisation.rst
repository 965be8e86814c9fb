Characterisation
================

The characteriser (``char/``) simulates the netlist that ``signoff extract``
writes for each cell (``build/extracted/CELL.spice``) with ngspice 45 and the
kit's combined models (``libs.tech/combined/sky130.lib.spice``) at every corner
of the library's locked limits file. Of each section it loads only the cards
that the cells use (``char/models.py``): the section's parameters, the
continuous FET models and the special_nfet_01v8 cards, read from the kit at run
time. A deck of four devices and a 1 ns transient runs in 7 to 9 s with the
whole section, most of it loading the legacy discrete and passive models, and
in 0.3 to 0.6 s with the cells' cards, with the same currents and delays to 12
digits in every section and its mismatch form. ``make lib`` runs it for both templates and
then writes ``build/TEMPLATE/lib/CORNER.lib`` and
``build/TEMPLATE/verilog/CELL.v``. ``make update-views`` copies both into
``views/``.

Runs
----

One ngspice process characterises one cell at one corner. Each process runs one
thread in its own folder (``build/char/TEMPLATE/CORNER/CELL/``), and up to
``nproc`` processes run at once. Inside a process every table point is one
transient: the input rises, the output settles, the input falls and the output
settles again, so one transient gives both edges of the point. Each edge is
given 0.3 ns plus 1.5 times the input ramp plus 25 kΩ/drive times the load to
settle, and a point whose output has not come within 5 % of its rail by the end
of the window fails the run.

A figure is read from a line ``@ KEY NAME VALUE`` that the deck prints after
each measure. A line that cannot be read, a value that is not a number (a
failed measure), a figure printed twice and a figure that is missing each fail
the run. ngspice's exit status is checked as well.

``char/liberty.py`` reads the ``result.json`` of every cell at every corner
from these folders. A result that is missing, cannot be read, was written for
another cell or corner, or lacks a table point or a figure stops the command
with an error, and no library is written for that corner.

Tables
------

Tables are indexed by input slew and output load.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input slew, 20 % to 80 %
     - 0.01, 0.04, 0.12, 0.35, 1.0 ns
   * - output load
     - 0.0005, 0.002, 0.006, 0.015, 0.035 pF, times the drive

Where the delay of the first grid bends, rows are added: through every three
neighbouring points of the middle row and the middle column a parabola is laid,
and a segment whose chord misses it by more than 2 % of its value and 1 ps at
its middle gets its midpoint as a new index. At most two are added on each
index, and a second ngspice process simulates the new points.

A timing arc without a ``when`` condition holds, at every point, the delay of
the slowest side state in which the arc is sensitised, together with that
state's slew and energy. The side states of an arc are the legal assignments of
the other inputs under which the output follows the input
(``cells/library.toml`` gives each function and its legal codes).

An expression can hold the constants 0 and 1. An output that is a constant,
such as that of a tie cell, has no timing arc, and its Verilog model assigns
``1'b1`` or ``1'b0``. Every expression in ``cells/library.toml`` is a quoted
string, and an unquoted 0 or 1 is refused.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50 % of VDD to output at 50 %; the input is a straight ramp from
       rail to rail lasting the slew divided by 0.6
   * - slew
     - output from 20 % to 80 % of VDD (rising) or 80 % to 20 % (falling)
   * - pin capacitance
     - charge into the pin over the edge, over VDD, at the second slew and the
       first load; rise and fall are kept apart
   * - leakage
     - VDD times the current drawn from VPWR and VPB at the operating point of
       each legal static input state; the cell's figure is their mean
   * - internal energy
     - the charge drawn from VPWR and VPB over the edge's window times VDD,
       less the settled supply current times the window, less C·VDD² of the
       load where the output rises; ``rise_power`` is the output's rising edge
       and ``fall_power`` its falling edge

A slow input on a light load can give a negative delay, because the output
crosses 50 % before the input does. Liberty allows it, and the characteriser
keeps it. A slew at or below zero fails the run.

The Verilog model of each cell gives its function as continuous assignments.
A dual-rail output is ``x`` while any input pair has both rails high. The
delay of each specify path is the typical table's middle point, moved, where
needed, into the range that every corner's table of that arc covers.

Hand check
----------

``make hand-check`` (``char/hand_check.py``) compares the typical delay of
elbow8__inv_4 at the fastest slew (0.01 ns) and the largest load (0.14 pF)
with an estimate by hand. With a fast input the output is charged or
discharged by one device type that is fully on from the start. The estimate is
C·(VDD/2) over the mean of the device current at VDS = VDD and VDS = VDD/2,
where C is the load and the extracted wiring on Y (the drain junctions, a few
fF, are left out). The device currents come from an operating point of the
same extracted netlist with Y held by a source. The check fails where either
edge differs from its estimate by more than a factor of 1.33, or where rise
and fall stand in the other order.

.. list-table:: Hand check, from ``make hand-check`` on inv_4 with its output routed by the maze router
   :header-rows: 1

   * - figure
     - fall
     - rise
   * - capacitance on Y
     - 140.8 fF
     - 140.8 fF
   * - device current at VDS = 1.8 V
     - 1.163 mA (pull-down)
     - 0.514 mA (pull-up)
   * - device current at VDS = 0.9 V
     - 1.033 mA
     - 0.420 mA
   * - estimate
     - 115.4 ps
     - 271.4 ps
   * - Liberty (ngspice)
     - 126.0 ps
     - 289.2 ps
   * - ratio
     - 1.091
     - 1.066

A factor of two or a swap of rise and fall would move a ratio to 0.5 or to
about 2.3, which the check refuses.

Cost
----

``make bench-char`` characterises elbow8__inv_4 at tt in a fresh folder and
prints the transient count and the wall time. On the development machine (8
cores, with other ngspice runs on the remaining cores) it gave 49 transients (a
5 × 5 grid grown to 7 × 7 at its bends) in 16.8 s with the cells' model cards,
against 37.6 s with the whole section before. The Liberty files of both
templates that ``make lib`` wrote with the cells' cards were byte for byte those
made with the whole section. ``signoff`` re-simulates the tables at their grid
points and bends and passed every arc of inv_4 in both templates at tt and ss.
