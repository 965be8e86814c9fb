Row templates
=============

elbow-grid draws every cell on one of two row templates. Both are fixed in
``src/template/template.cpp``, so a change to a template is a change to the code.
elbow8 abuts ``sky130_fd_sc_hd`` cells in the same row, and elbow16 is the
16-track template for high drive. All values are in um and are measured from the
lower left corner of the cell, whose lower edge is the VGND rail.

.. list-table:: Template values
   :header-rows: 1

   * - property
     - elbow8
     - elbow16
   * - height
     - 2.72 (8 pitches of 0.34)
     - 5.44 (16 pitches of 0.34)
   * - site
     - ``unithd`` of the kit, 0.46 by 2.72
     - ``elbow16``, 0.46 by 5.44, in ``views/elbow16/lef/elbow16_site.lef``
   * - met1 rails
     - 0.48 wide, centred on the cell edge
     - 0.96 wide, centred on the cell edge
   * - li1 rails
     - 0.17 wide, centred on the cell edge, with an mcon on every x track
     - the same
   * - n-well
     - from 1.305 to 0.19 above the top edge, 0.19 past both sides
     - from 2.72 to 0.19 above the top edge, 0.19 past both sides
   * - li1 tracks
     - x = 0.23 + 0.46k, y = 0.17 + 0.34k
     - the same
   * - n fingers
     - 0.235 to 0.89 (at most 0.655 wide)
     - 0.235 to 2.275 (at most 2.04 wide)
   * - p fingers
     - 1.51 to 2.485 (at most 0.975 wide)
     - 2.90 to 5.205 (at most 2.305 wide)
   * - ``pfet_01v8`` fingers where HVTP is notched
     - 1.51 to 2.16 (at most 0.65 wide)
     - 2.90 to 4.88 (at most 1.98 wide)
   * - ``special_nfet_01v8`` tiers
     - one
     - three, 0.63 apart
   * - pad row (licon centre)
     - y = 1.19, pads lying (0.33 by 0.27)
     - y = 2.55, pads upright (0.27 by 0.33)
   * - gate strap (abstract track 0)
     - y = 1.19 (track 3)
     - y = 2.55 (track 7)
   * - NSDM strip
     - −0.19 to 1.015
     - −0.19 to 2.40
   * - PSDM strip
     - 1.385 to 2.91
     - 2.775 to 5.63
   * - HVTP strip
     - 1.25 to 2.72
     - 2.72 to 5.44
   * - tap cell p-tap
     - x 0.135 to 0.325, y 0.315 to 0.85
     - x 0.135 to 0.325, y 0.315 to 2.27
   * - tap cell n-tap
     - x 0.135 to 0.325, y 1.52 to 2.405
     - x 0.135 to 0.325, y 2.905 to 5.125
   * - tap cell NSDM
     - −0.19 to 0.19 and 1.395 to 2.53
     - −0.19 to 0.19 and 2.78 to 5.25
   * - tap cell PSDM
     - 0.19 to 0.975 and 2.53 to 2.91
     - 0.19 to 2.395 and 5.25 to 5.63

Contact columns lie on a grid of 0.43 um from x = 0.28, and gates between them
(Symbolic cell format, Placement). Pins are li1 label boxes of 0.17 by 0.17 um
centred on a track crossing. The
rails are labelled on met1. Every cell width is a whole number of sites.

Devices
-------

Every transistor is drawn as a standard-cell device (Magic types ``scnmos``,
``scpmos`` and ``scpmoshvt``), so Magic writes ``areaid.standardc`` over the
cell. Inside that marker an n finger narrower than 0.42 um extracts as
``sky130_fd_pr__special_nfet_01v8``. Gates and contact columns alternate at a
contacted pitch of 0.43 um for L = 0.15 um (a 0.17 um contact and 0.055 um to
each gate, licon.11 outside the standard-cell relief). The first contact column
lies 0.28 um from the cell side: the contact's half width, 0.06 um of end
enclosure (licon.5c) and half the 0.27 um diffusion spacing (difftap.3), so that
any two cells abut. n fingers sit on the lower edge of their band and p fingers
on the upper edge, which leaves the channel between the rows to the gate strap
and the li1 tracks beside it.

Implant strips
--------------

NSDM, PSDM and HVTP are written as ``MASKHINTS_NSDM``, ``MASKHINTS_PSDM`` and
``MASKHINTS_HVTP`` strips that run to both cell sides. Implants that Magic grows
around each device stop short of the side and break psdm.1 and hvtp.2 at a
junction.

The elbow8 strip edges are chosen so that every implant corner of an elbow8
cell lies at least 0.38 um (nsd.2, psd.2) from a corner of the same implant in
any neighbour, elbow8 or ``sky130_fd_sc_hd``:

* the NSDM of a cell with devices ends at 1.015, 0.38 below the n-tap NSDM of
  both tap cells (1.395);
* the PSDM of a cell with devices starts at 1.385, 0.41 above the p-tap PSDM of
  both tap cells (0.975), and 0.11 above the gate contacts (licon.9);
* the PSDM of the elbow8 tap ends at 0.975, 0.38 below the PSDM of the kit's
  cells with devices (1.355).

The p fingers of elbow8 therefore start at 1.51, 0.125 inside the PSDM
(psd.5a), and are at most 0.975 um wide, against 1.0 um in the kit's cells.

HVTP
----

The HVTP strip runs to both sides and to the top edge of every cell, as in the
kit's cells, whose p devices are all ``pfet_01v8_hvt``. A cell with
``pfet_01v8`` gates (the precharge, the pull-up dual and the reset chain of the
dual-rail cells) leaves a notch in the strip round each of them:

* the notch reaches 0.18 um (hvtp.4) past the gate on each side, and runs from
  the foot of the strip to 0.38 um (hvtp.2) below the top edge, so that the
  strip closes over it;
* the ``pfet_01v8`` fingers therefore hang from 0.56 um below the top edge
  (2.16 in elbow8, 4.88 in elbow16), 0.18 um under the band that closes the
  strip, and are at most 0.65 and 1.98 um wide;
* a notch stays 0.38 um from the cell's sides, so that it meets no neighbour,
  and notches closer than 0.38 um (hvtp.1) are joined;
* a ``pfet_01v8_hvt`` gate keeps 0.36 um from a ``pfet_01v8`` gate, so that the
  strip round it holds hvtp.3.

A strip that ran to the edges only where the cell has hvt gates (islands over
the keeper and the output inverter) was tried first: two neighbours with full
strips that met diagonally across the corner of such a cell touched at a point
(hvtp.1 and hvtp.2 in ``signoff``'s abutment check of the elbow16 library at
the state of ``b7ba438`` before the notches). Notches that ran to the top edge
left slivers against a mirrored neighbour whose notches lay elsewhere (hvtp.1
and hvtp.2 between two ``awp_buf_dr_8`` in the abutment check). Closed notches
meet neither.

Tap placement distance
----------------------

Cells are tapless, and the tap cell ties the n-well to VPWR and the substrate to
VGND. The kit's latch-up rules LU.2 (n diffusion to a p-tap) and LU.3 (p
diffusion to an n-tap) require every diffusion to lie within 15.0 um of a tap
of its own well. Magic's technology file checks them by growing each tap
contact by 14.915 um in both x and y (17 steps of 0.84 um and one of 0.635 um
for p-taps, 11 steps of 1.27 um and one of 0.945 um for n-taps, each step cut
back to its own well). Added to the half width of the 0.17 um contact, the
reach is 15.0 um from the contact centre, measured separately along x and y.

In one row with tap contacts every D um, no point of the row is farther than
D/2 from a contact along x. Along y the contacts of each tap span the band of
the diffusions in its well (the p-tap contact spans 0.495 to 0.665 um in elbow8
against n fingers from 0.235 to 0.89 um), so the y distance is a fraction of a
micron. Hence

   D/2 ≤ 15.0 um, so D ≤ 30.0 um.

The rule is strict (distance below 15.0 um), so the library places taps at most
64 sites (29.44 um) apart in every row. The farthest diffusion then lies 14.72
um from a tap contact. This figure is derived here and has not yet been
exercised in a placed block, because the parity block is not built yet.

A cell must therefore be at most 63 sites (28.98 um) wide, to fit between two
taps, and ``signoff``'s DRC checks it placed between taps. The dual-rail cells
are built in elbow16 only, because in elbow8 they do not fit: the 2.72 um row
holds ``pfet_01v8`` fingers of at most 0.65 um and special fingers in one tier.

.. list-table:: Least width of a dual-rail cell's longer row in elbow8, from its fingers
   :header-rows: 1

   * - cell
     - row
     - gates
     - least width
   * - ``awp_buf_dr_8``
     - p
     - 80: 48 of precharge and pull-up (30.24 um in fingers of 0.63 um), 16 of
       output (15.36 um), 16 of keepers and reset chains
     - 36.7 um
   * - ``awp_and2_dr_2``
     - p
     - 70: 48 of precharge and pull-up (27.72 um in fingers of 0.56 and 0.63
       um), 22 of outputs, keepers and reset chains
     - 32.4 um
   * - ``awp_and2_dr_2``
     - n
     - 58: 40 special, 18 others
     - 26.4 um
   * - ``awp_xor2_dr_2``
     - p
     - 82: 60 of precharge and pull-up (33.6 um in fingers of 0.56 um), 22 of
       outputs, keepers and reset chains
     - 37.5 um

The least width counts 0.43 um a gate, 0.86 um more for each keeper (L 0.7 um)
and 0.43 um more for each reset-chain nfet of L 0.55 um, and 0.28 um at each
side, with no break and no step, so a placed cell is wider. The p rows of all
three cells exceed 28.98 um on their gates alone. ``elbow build`` in elbow8
places them in 102 sites (the buffer), 103 (the AND) and 113 (the XOR) and
refuses each. The AND's aim in elbow8, 27.5 um2 or twice the kit's ``and2_2``
and ``or2_2``, is not met: 103 sites are 128.9 um2.

Row height in elbow16
---------------------

The evaluate stacks are ``special_nfet_01v8`` fingers of 0.36 um, against the
2.04 um that an elbow16 n finger may be. elbow16 stands them in up to three
tiers 0.63 um apart, with one gate through every tier of a column, so the 40
special fingers of ``awp_and2_dr_2`` take 16 gate columns (eight of two tiers
and eight of three) where a single tier would take 40. The other devices use
the height as wide fingers: the AND's other n fingers are 0.90 um on average
and its p fingers 1.36 um, the buffer's p fingers 1.67 um. The p row then sets
the width, 30 p gates against 26 n gates in the AND. These counts are from the
placements behind the views of Cell area.
