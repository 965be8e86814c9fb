Symbolic cell format
====================

A symbolic source describes one cell family on an abstract grid, independent of
the template and the drive. ``elbow build`` reads it, folds the devices to the
template and the drive, orders the devices of each row, draws the wires that the
source names and writes one Magic ``.mag`` for each drive. The
schematic (``cells/CELL.cdl``) is written separately and never derived from the
source, so a device on which the two disagree is found by LVS.

The source of the drive-4 inverter::

   cell inv 4

   port A input 0
   port Y output -1
   port VPWR power
   port VGND ground
   port VPB nwell
   port VNB pwell

   device MN nfet_01v8 Y A VGND VNB 0.64 0.15 scaled
   device MP pfet_01v8_hvt Y A VPWR VPB 0.96 0.15 scaled

   row n VGND MN Y
   row p VPWR MP Y

   track A poly 0
   track A li1 0

Lines
-----

A line holds one statement. Words are separated by blanks, and ``#`` starts a
comment that runs to the end of the line. Lengths are in um on the 0.005 um
grid. Names start with a letter or ``_`` and hold letters, digits and ``_``.

.. list-table::
   :header-rows: 1

   * - statement
     - meaning
   * - ``cell FAMILY [DRIVE ...]``
     - The first statement. The cell of drive N is named
       ``TEMPLATE__FAMILY_N``. A family without drives (the tap) is named
       ``TEMPLATE__FAMILY``.
   * - ``class core|welltap``
     - The LEF class. A ``welltap`` cell has no devices and gets the template's
       n-tap to the power port and p-tap to the ground port.
   * - ``port NAME DIRECTION [TRACK]``
     - DIRECTION is ``input``, ``output``, ``inout``, ``power``, ``ground``,
       ``nwell`` or ``pwell``. A signal port takes an abstract track, and its
       pin is placed on that track on the li1 of its net: on one of the net's
       li1 tracks where the source gives it any, else where the maze router
       brings the net. Supply ports take no track: the rails carry ``power``
       and ``ground``, and the well labels carry ``nwell`` and ``pwell``.
   * - ``device NAME MODEL DRAIN GATE SOURCE BODY W L scaled|fixed``
     - MODEL is ``nfet_01v8``, ``special_nfet_01v8``, ``pfet_01v8`` or
       ``pfet_01v8_hvt``. W and L are the drive-1 sizes. ``scaled`` multiplies
       W by the drive.
   * - ``row n|p NET DEVICE NET [DEVICE NET ...]``
     - Optional. A fixed order of the devices in the n or the p row, with the
       diffusion net between each pair. Each device must join the nets on its
       two sides with its drain and source. A stated row holds every device of
       its type, and a row that is not stated is ordered by ``elbow``.
   * - ``order n|p DEVICE [DEVICE ...]``
     - Optional, in place of a ``row``. A fixed order of the devices in the n or
       the p row, whose flips ``elbow`` chooses. An ordered row holds every
       device of its type.
   * - ``track NET li1|poly TRACK``
     - A horizontal wire of NET on an abstract track. A poly track is the gate
       strap of NET, and needs a li1 track of the same net on the same track
       for its contacts.
   * - ``link NET TRACK TRACK left|right``
     - A vertical li1 wire that joins two li1 tracks of NET at the leftmost or
       the rightmost contact column of the cell.

Abstract tracks are counted from the template's gate strap, which is track 0.
A track must be a whole number, and it must exist in the template that the
cell is built for (−2 to 3 in elbow8, −6 to 7 in elbow16). The rows of the
grid next to the cell's edges are left out, because li1 on them would touch the
li1 rails.

Limits
------

The reader refuses a source with the file, the line and the reason, and
``elbow`` then exits non-zero without writing any file. It refuses:

* an unknown statement, direction, model, layer or class;
* a number that is garbled or off the 0.005 um grid, and a track that is not a
  whole number;
* a width below 0.36 um or a length below 0.15 um;
* a port, device or drive named twice, and a second ``cell`` line;
* a row that names an unknown device or a device of the other type, a device
  that does not join its neighbouring nets, a device named in two rows or
  twice in one, and a stated row that leaves out a device of its type;
* an order with the same faults, and a row that is both stated and ordered;
* a track or a link of an unknown net, a link whose track has no li1 wire of
  its net, and a signal port off every li1 track of a net that has some.

Building a cell fails, naming the net or the device, where a device cannot be
folded, a row that ``elbow`` orders holds more than 64 devices, a track lies
outside the template, a contact column has no room for a contact, a poly track
comes closer than poly.4 to a diffusion that it does not gate or than poly.2 to
the pad row, the shapes of two nets that the source draws on li1 or poly come
closer than the kit's spacing, the channel keeps no rule after 2 000 moves, the
cell is wider than the 63 sites that fit between two taps (Row templates, Tap
placement distance), the router leaves a node shared after 60 rounds in each of
eight placements, or a net's metal comes close to itself where another net
leaves no room to join it.

Folding
-------

W is multiplied by the drive where the device says ``scaled`` and then split
into fingers that fit the row's diffusion band of the template. Folding never
changes a device's model:

* a ``special_nfet_01v8`` keeps fingers of exactly 0.36 um and gains fingers
  with the drive, and W must be a whole number of them;
* any other device gets the fewest equal fingers on the 0.005 um grid that fit
  the band and are each at least 0.42 um wide.

Where no such split exists the cell fails with the device named. For example a
0.70 um ``nfet_01v8`` fits elbow16 as one finger but would need two 0.35 um
fingers in elbow8, which have no model.

The fingers of a ``special_nfet_01v8`` stack in tiers where the n band holds
them: each tier is a finger of its own, 0.27 um (difftap.3) above the one
below, and one gate runs through all the tiers of a column. elbow16 holds three
tiers and elbow8 one. A device takes the tallest equal stack that divides its
finger count, so four fingers stand two high in two columns and six stand three
high in two columns. A ``pfet_01v8`` in a cell with HVTP notches
(Row templates, HVTP) is folded to the height that the notch leaves it.

Row order
---------

``elbow`` orders the devices of each row from their nets. After folding, each
device is a run of fingers that abut in turn, so a device with an odd finger
count leads from one of its diffusion nets to the other, and one with an even
count returns to the net it started from. Neighbouring devices share diffusion
where the first ends on the net that the second starts on. Everywhere else the
row has a diffusion break. Two devices whose fingers cannot share a contact are
kept apart by keying their diffusion nets: a ``pfet_01v8`` and a
``pfet_01v8_hvt`` of a notched cell hang from different tops, and fingers in
tiers need not lie within a single finger beside them. Fingers of different
widths that hang from one edge do share a contact.

In the diffusion graph of a row each net is a node and each device with an odd
finger count is an edge between its source and drain. A device with an even
count is a loop at whichever of the two nets it starts on. A connected part of
the graph with 2k nodes of odd degree needs k runs of abutting devices (one
where k is 0), and every run after the first costs a break. A loop costs
nothing on a net that an odd device also touches. Loops elsewhere need start
nets of their own, and the fewest such nets form a least vertex cover of those
loops. Where no break is needed, the row follows an Euler path.

The order is built one device at a time. A device and its flip are taken only
where the breaks so far, its own break and the fewest breaks that the remaining
devices still need add up to the least count of the whole row, so every row
ends with the fewest breaks. Among such orders ``elbow`` searches for the one
that places the most gates of the n and the p row in the same column position
with the same gate net. The search extends the row with fewer columns, tries
the devices that align a gate first and stops after 20 000 steps, or earlier
once every gate net that the two rows share is aligned. Its first order is
always completed, whatever the budget. The count of breaks is exact, and the
alignment is the best that the search has found. Alignment never costs a break.

A source may fix a row instead. A stated ``row`` wins over the ordered one and
is kept as written, flips and breaks included, and the other row is then
aligned to it; the committed ``inv_4`` and ``tap`` layouts come from stated
rows. An ``order`` fixes only the sequence of devices, and ``elbow`` gives each
device the flip that leaves the row the fewest breaks, forward where the flip
makes no difference. ``awp_buf_dr`` and ``awp_xor2_dr`` order both
rows; ``awp_and2_dr`` is left to ``elbow``, whose order builds narrower
than the one the source held before. The search counts aligned gates and not
wire length, and it may scatter a rail's devices along the row, so the free
order of ``awp_xor2_dr`` builds wider than its stated one (Design review,
Review of the dual-rail layouts, R42, gives both widths). A row that ``elbow``
orders holds at most 64 devices, because the search grows with the row.

Placement
---------

Each row is expanded finger by finger into alternating contact and gate
columns, so neighbouring fingers share diffusion. A device with an even number
of fingers ends on the net it started from, and a next device that starts on
another net begins a new diffusion island.

Columns lie on a grid of half steps of 0.215 um from the first contact column,
0.28 um inside the cell. Contacts lie on whole steps of 0.43 um, which are the
columns of the router's grid. A gate lies the fewest half steps from its
contacts that licon.11 allows: one for L 0.15 um, two for 0.55 um and three for
0.7 um. The two contacts of a break lie four half steps apart, 0.86 um, against
0.56 um that difftap.3 and licon.5c need, because both lie on whole steps.

The n and the p row are placed together, in order of x, by a dynamic program
that finds the least width at which no n gate and p gate of different nets that
both reach the pad row (below) lie within a half step of each other. It may
stretch any gap by whole steps. Each new column goes at or past the last
column of the other row, so only the other row's last two columns can lie
within a half step of it; a row more than eight half steps behind keeps only
the parity of its last position, which is all that its next column depends on.

The channel plan then checks the rules that the program does not see and moves
a column one whole step to the right, with everything after it in both rows,
until they hold: poly.7 where a wider finger shares a contact with a narrower
one (the contact stays beside the wider finger, which must enclose it, and the
narrower gate moves off until it is poly.4 from that diffusion); hvtp.4 between
a ``pfet_01v8`` and a ``pfet_01v8_hvt`` gate; poly.2 and li.3 between the pad
row segments and pads of different nets; and hvtp.2 between an HVTP notch and
the cell's sides. Another net's gate at the very position of a moved column
stays where it is. A cell fails after 2 000 moves. The cell is as wide as its
last column and 0.28 um, and as the room that a notch needs, in whole sites.

Gate channel
------------

A gate net that the source gives a poly track is strapped on it, as in
``inv_4``. Every other gate net is joined by pads in the channel between the
rows, on the gate strap's track (y 1.19 um in elbow8, 2.55 um in elbow16).

Every p gate, and every n gate but a ``special_nfet_01v8``, reaches the pad row
straight from its finger. Consecutive gates of a ``special_nfet_01v8`` of one
net form a run, joined by a poly bar 0.075 um (poly.4) above the top of their
fingers. A run reaches the pad row through one of its gates (its riser), the
one farthest from the p gates of other nets, or, where a p gate of the run's
net lies over the run, through that gate, which drops on past the pad row to
the bar.

Along the pad row, gates of one net that follow each other within 0.86 um
share a segment of poly at the height of a pad, and each segment has one pad: a
licon with its poly and li1, on a grid column between two of its gates where
there is one, so that its li1 is a node of the router, and else on its widest
gate, with a stub of li1 along the track to the neighbouring grid column on the
side away from the pad before it. In elbow16 a pad stands upright, 0.27 um wide
and 0.33 um high (licon.8a above and below), so that the pad of a gate and the
poly of another net's gate one step away keep poly.2. In elbow8 the bar of a
run lies 0.205 um under such a pad, so the pad lies on its side there, 0.33 um
wide and 0.27 um high.

Wiring
------

A contact column whose net appears nowhere else gets no contact. Every other
contact column gets a vertical li1 strap over its contacts. Contacts fill each
tier of the diffusion that either neighbouring gate has, in the part that no
li1 of another net crosses. A strap of the ground net in the n row, or of the
power net in the p row, runs on to its rail and keeps clear of the track next
to the gate strap, which stays free for the router. A strap of a net with li1
tracks runs to the nearest of them.

A gate's diffusion runs 0.145 um past each of its contacts (licon.5c), but
stops 0.075 um (poly.4) short of a neighbour's poly where the neighbour's
fingers do not cover its own.

Routing
-------

Every net with contacted columns or pads and no li1 track in the source is
routed by the Lee maze router (``src/route/maze.cpp``). Its grid has a column at
every whole step of the placement, 0.43 um apart, and a row at every y track,
on li1 and on met1, with an mcon via between them at any crossing. A step along
a track costs one and a via four. For each net a node or an edge is blocked
where its li1 (0.17 um wide) would come within 0.17 um of another net's li1
drawn before routing, or its met1 (0.14 um, and 0.29 by 0.23 um over a via,
m1.4 and m1.5) within 0.14 um of another net's met1.

At these pitches two nets can only clash by taking the same node, or by vias
on neighbouring tracks of one column (ct.2), so the nets are joined by
negotiated congestion. In each round every net is routed again at a price for
the nodes and via sites that other nets hold, which rises by four a round, and
a node or via site that two nets shared in a round costs eight more in every
round after. The rounds end when nothing is shared. After 60 rounds the cell is
placed again with one more grid step of room at the column where most shared
nodes lay, before it and before everything past it in both rows, and routed
afresh; it fails after eight placements. Nets are routed in each round in order
of their reach in x, shortest first.

Each strap or pad of the net is a terminal. The wave grows from the first,
reaches the nearest terminal, adds the path to the tree and starts again from
the whole tree, until every terminal is joined. Where the tree does not cross
the track of the net's port, one more wave takes it to the nearest free node of
that track. The pin is then a label box on the x track nearest the net's middle,
covered by the net's li1 or by a short li1 stub; of the wave to the port's
track, only the nodes of its path are kept.

li1 or met1 of one net that comes closer to itself than li.3 or m1.2 without
touching is joined, because the kit's spacing rules do not look at nets. Two
pieces that meet across a corner get a filler as wide as li.1 or m1.1 from one
to the other first, the first of four that keeps the spacing to other nets;
two that face each other across a gap get the gap filled, and the fill is
repeated until a pass adds nothing, at most eight passes. A piece below li.6 or
m1.6 grows along x, or else along y, where other nets leave room. Where no
filler or growth has room, the cell fails.

Grid cases
----------

``elbow route [--joins] CASE`` runs the same router on a grid case and prints a
line a net, ``NAME wirelength N`` or ``NAME unroutable``. A case holds ``grid W H
LAYERS``, ``via COST``, ``block LAYER X Y [X2 Y2]`` (a node or a rectangle of
nodes), and for each net ``net NAME`` followed by ``pin LAYER X Y`` lines. The
nets are routed in the order of the case, each around the nodes of the ones
before it and around the pins of every other net.

With ``--joins`` the line of a routed net is followed by a line a join, in the
order the joins were made, as ``NAME join PIN COST PATH``. PIN is the pin
reached, counted from 1 in the order of the net's ``pin`` lines. COST is the
cost of the join, and PATH lists the nodes of its path as ``LAYER,X,Y`` from a
node of the tree built so far to the pin. Where two pins are equally near the
tree, or two paths of a join cost the same, the router takes one of them, so a
net of three or more pins has no single correct total. Such a net is correct
when each join costs exactly the shortest distance from the tree built so far
to the nearest pin not yet joined.

A grid holds at most 1 000 000 nodes (W × H × LAYERS). A cell grid has two
layers and one row a track, and its contact columns are at least 0.34 um apart,
so only a cell more than 10 mm wide would reach the limit. The limit is checked
on the ``grid`` line, before any memory is taken for the grid.

The reader refuses a case with the file, the line and the reason, and ``elbow``
then exits non-zero. It refuses:

* a garbled number, an unknown keyword and a line with the wrong number of
  words;
* a second ``grid`` or ``via`` line, a size or a via cost below 1, and a grid
  over the node limit;
* a block outside the grid or with its corners the wrong way round;
* a pin before any ``net`` line, a pin outside the grid, a pin that its net
  names a second time and a net with fewer than two pins.

A case with no ``grid`` line, no ``via`` line or no net is refused with the
file alone.

Ordering cases
--------------

``elbow order CASE`` orders the rows of a case file as a cell's rows are
ordered and prints the result. A case holds one line a device::

   device NAME n|p DRAIN GATE SOURCE [FINGERS]

FINGERS is 1 to 99 and is 1 where it is left out. A case may hold one row or
both, and a row holds at most 64 devices.

For each row that has devices, the output gives a line a device in the chosen
order and a line at each diffusion break, then the count of breaks. Where the
case holds both rows a last line gives the aligned gate columns and the most
that the rows' gate nets allow (the sum over gate nets of the smaller finger
count of the two rows).

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``ROW NAME forward|flipped LEFT RIGHT``
     - The device's first finger has LEFT on its left and RIGHT on its right.
       ``forward`` places the source on the left and ``flipped`` the drain.
   * - ``ROW break``
     - The device that follows starts a new diffusion island.
   * - ``ROW breaks N``
     - The number of breaks in the row.
   * - ``aligned A of B``
     - A gate columns share their position and gate net with a gate of the
       other row, of B at most.

The reader refuses a case with the file, the line and the reason, and
``elbow`` then exits non-zero. It refuses an unknown keyword, a line with the
wrong number of words, a bad name, a row other than ``n`` or ``p``, a device
named twice, a garbled finger count or one outside 1 to 99, and a 65th device in
a row. A case without devices is refused with the file alone.
