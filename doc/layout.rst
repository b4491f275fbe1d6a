Layout of the core
==================

.. image:: img/core.png

busnel_core holds the two CFOAs. It is drawn by layout/core.py with the kit's PCells and written
to build/gds/busnel_core.gds by ``make gds``. The GDS is built and never committed. The bias
block, R_G, the Z dividers and the common-mode return stay schematic in busnel_ia.

Floorplan
---------

Each CFOA is drawn once in the cell ``cfoa_half``, and the core places it twice, the second copy
mirrored about the centre line, so the two CFOAs are mirror images. Inside a half the devices
stand in nine rows, from the foot upwards:

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - matching
   * - 1
     - sense diodes xn1, xn2 and cross-coupled sinks xn7, xn8, two fingers each
     - common centroid, ABCD DCBA
   * - 2
     - main diodes xn3, xn4 and output mirrors xn5, xn6, two fingers each; cascodes xn5c, xn6c
     - common centroid, ABCD DCBA
   * - 3, 4
     - lower NMOS fingers of the X and Z inverters (xnxa, xnza), the replica's lower finger
       xnba, and the gate-bias pair xnrd, xnps
     - X and Z interleaved, XZZXXZ over ZXXZZX
   * - 5
     - upper NMOS fingers of both inverters (xnxb, xnzb) with the replica's upper finger xnbb in
       the middle, and the buffer sink
     - X and Z interleaved, XZZX
   * - 6
     - OTA tail xp0, PMOS halves of both inverters (xpxa, xpza, xpxb, xpzb), bias units xpb, xpr
     - X and Z interleaved, XZZX
   * - 7
     - PMOS output mirror xp6, xp7 and its cascodes
     - common centroid, ABBA four times
   * - 8
     - input devices: one n-well on y and one on xs, each with its input's main and sense
       fingers and a dummy at each end
     - interdigitated, main-sense-main five times
   * - 9
     - follower in an isolbox, the two MIM capacitors, the Miller resistor folded in ten legs
     - none needed

Every terminal is brought up on Metal2 into the channel above its row, where each net of the row
has one Metal3 track. Tracks end on Metal4 trunks at the sides of the half: nets private to one
CFOA on the outer side, bias and supply nets on the inner side, where a Metal3 channel below
both halves joins the two copies. Each NMOS row has a substrate tie along its foot and each
n-well an n+ tie along its foot. Ports are labelled on the Metal4 trunks in the top cell.

Junctions that the extraction leaves out
----------------------------------------

The extraction gives no capacitance between a well and the substrate. The two input wells of
each OTA (1192 um2 and 230 um of edge each, as layout/core.py prints) and the followers'
isolated p-wells are therefore written into busnel_ia on the nets y, xs and w with the kit's
junction models, outside the core's LVS schematic.

Checks
------

``signoff run signoff/core.toml`` judges the core alone: the kit's DRC deck, LVS against the
core's cell files, the bandwidth of the whole amplifier with this core extracted, and the
project's own rule measurements from layout/rules.py (LU.b and the wide-metal spacing rules).
Its planted fault draws the sense devices in each other's wells, which LVS must catch.
