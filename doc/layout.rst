Slice layout
============

The drawn slice (cell ``slice8``) holds pixels 1 to 8 of the row side by
side, each one exactly the pixel schematic. Magic draws it from the script
in ``layout/``, placing every transistor with the kit's own device
generators and every wire and via from the script. Pixel k's lateral
transistor joins its H to pixel k+1's H where the two pixels meet, and the
ends of that chain are the ports HL and HR.

.. image:: slice8_layout.png
   :alt: The eight pixels of slice8, mirror arrays at the bottom and photoreceptors at the top

Ports
-----

Every port is labelled on its metal3 track in the top cell. The supplies and
bias lines are tracks that cross all eight pixels, so the row above can reach
them at either end.

===================================  ==================================================
Ports                                Where
===================================  ==================================================
PD1 to PD8, EDGE1 to EDGE8           one track each in its own pixel
HL, HR                               the H track at the left edge, the HR track at the right edge
VDD, VSS, VFL, VBL                   tracks between the comparator and the network rows
TRIM0 to TRIM3, VB                   tracks between the cascode and the comparator rows
VG, VF, VA, VBH                      tracks under the photoreceptor
===================================  ==================================================

Pixel floorplan
---------------

A pixel is 72.8 um wide and 86.1 um tall, and the slice is 582.0 um wide
with an area of 49,755 um2. The devices of a pixel sit in five bands,
listed here from the bottom. A routing channel of metal3 tracks lies
between each pair of bands, and every terminal reaches its track on
metal2. A net that two channels carry rises between them on metal4.

=================  ================================================  =====================
Band               Devices                                           Guard ring
=================  ================================================  =====================
Mirror array       Mn1, Mn2, Mt0 to Mt3 and 14 dummies               thick-oxide p-tap
Cascode row        Mcn1, Mx0 to Mx3, Md, Mib, Md0 to Md3,            p-tap, shared with
                   Mbn0 to Mbn3                                      the comparator row
Comparator row     Mh3, Mh4, Mh6, Mfl, Mi2, Mlc, Mcn2, Mcd           p-tap
Network row        Mv, Mcp, Muc, Mi1, Mia, Mh1, Mh2, Mh5, Ms,        n-tap
                   Mbp0 to Mbp3
Photoreceptor      Mp1, Mp2, Mp3 and two dummies                     n-tap of its own
=================  ================================================  =====================

The photoreceptor fingers are 16 um long, so they are turned upright and get
a ring of their own to stay within 15 um of an n-tap. The devices on node B
(Mcn2, Mfl, Mi2, Mlc below and Mcp, Muc, Mi1 above) face each other across
one channel, because B must stay small for a dim pixel to trip within a
settle and a watch.

The trim steering is placed at the right end of three rows. The dump
switches Md0 to Md3 and the inverter pull-downs Mbn0 to Mbn3 end the cascode
row, the dump cascode Mcd ends the comparator row, and the pull-ups Mbp0 to
Mbp3 end the network row above them. Each of TRIM0 to TRIM3 and TRIM0_N to
TRIM3_N rises on metal4 past the comparator row to its pull-up. The network
row is now the widest band and sets the pixel width.

Common-centroid patterns
------------------------

The photoreceptor is one row of 16 um fingers, each 4 um wide, with a dummy
at each end. P is a finger of Mp1, A of Mp2 and B of Mp3.

::

   dummy  P  A  B  P  P  B  A  P  dummy

Mp1, Mp2 and Mp3 share their centroid at the middle of the row.

The mirror array holds the 35 thick-oxide units (W = 2 um, L = 8 um) of Mn1,
Mn2 and the trim copies in seven rows of five, with a dummy at both ends of
every row. Each device is placed point-symmetrically about the centre unit,
which only Mt0 (a single unit) can hold, so every device has its centroid
there. Row 1 is the bottom row:

======  =====  =====  =====  =====  =====
Row     1      2      3      4      5
======  =====  =====  =====  =====  =====
7       Mn1    Mn2    Mn1    Mn2    Mn1
6       Mn2    Mt3    Mt1    Mt3    Mn2
5       Mn1    Mt2    Mn2    Mt3    Mn1
4       Mt3    Mt2    Mt0    Mt2    Mt3
3       Mn1    Mt3    Mn2    Mt2    Mn1
2       Mn2    Mt3    Mt1    Mt3    Mn2
1       Mn1    Mn2    Mn1    Mn2    Mn1
======  =====  =====  =====  =====  =====

The Mn1 units tie their drains to their gates in metal1, and the gate line N1
rises on metal2 through the gate bar of every row. The drains of Mn2 and the
copies go to metal3 tracks over their row and leave on metal4 risers over
the centre column. The dummies have drain, gate and source on VSS.

Results
-------

The figures come from the extracted layout, in the whole run
``signoff run -j 8 signoff/slice8.toml`` of 2026-12-21, which ended in
SIGNOFF PASS. ``make layout-check`` gave the same DRC, LVS and extraction
figures.

=====================  ==================================================
Check                  Result
=====================  ==================================================
DRC                    no violation in the kit's KLayout deck or in Magic's full rules
LVS                    360 devices and 31 ports match
Area                   49,755 um2 (slice8.area_um2)
Wiring capacitance     6,307 fF in all (slice8.wiring_fF)
=====================  ==================================================

The extraction gave each pixel more wiring capacitance than the pixel
schematic's first estimates of its wire loads, which a drawn pixel drops. For
any one pixel:

======  ================  ===================
Node    Extracted (fF)    First estimate (fF)
======  ================  ===================
PD      47.8              6 (Cw1)
H       19.0              4 (Cw2)
B       11.8              1 (Cw3)
N1      120.4             3 (Cw4)
S       26.0              2 (Cw5)
O1      16.0              1 (Cw6)
EDGE    12.8              5 (Cw7)
======  ================  ===================

The pixel schematic carries these extracted values as its estimated wire
loads (Cw1 to Cw8, S at 26 fF and DUMP at 7 fF), so the schematic runs see
the drawn nodes. The TRIM0_N to TRIM3_N nets carry 7.3 fF or less and have
no estimate, because they only drive gates.

The bench slice_step trims each range with the co-simulated logic on the
slice, prints the operating-point search's code beside the logic's, and
runs a 2 ms step (pixels 1-4 lit) at the logic's code on the extracted
slice and bias generator. Before the slice was judged at the logic's code,
the whole run above, on the slice with its trim steering, gave wrong_px = 0
at tt, ss_cold and ff_hot on three draws each, with stored codes of 2
(bright) and 1 or 2 (dim) from operating points.

The slice in the row
--------------------

The whole IP's configuration simulates six drawn slices in the row, with
pixels 49 and 50 from the schematic, and the drawn bias generator. Magic
extracts every finger and array unit as a transistor of its own (936 in the
slice, 423 in the bias generator), which would make the row's operating
points two to three times as slow. ``make extracted``
therefore takes the netlists that ``signoff extract`` writes and merges the
units that share all four terminals and their size into one device with
mult and m (362 devices in the slice, 34 in the bias generator), keeping
every wiring capacitor. The generated files are build/extracted/slice8_merged.spice
and build/extracted/vfgen_merged.spice, which signoff/akeril.toml names as
the extracted views. signoff/slice8.toml keeps Magic's own netlists, so its
LVS check and slice_edge see the units as drawn.

Redrawing the slice
-------------------

The script keeps the size of every pixel device in one table at its top, as
W, L, nf and mult in the terms of the pixel schematic. When a device of the
pixel changes size, edit its line there and redraw. A new device also needs
a line in one of the row tables below it, which names the net of each
terminal and the channel that it leaves for. The devices in the rows
are placed and wired from their sizes, and their fingers share diffusion from
L = 0.26 um up. The two arrays check that they hold every finger of their devices, and stop with an
error otherwise.

To draw the slice and derive the pixel netlist for LVS, which leaves out the
estimated wire loads:

::

   make layout

The script checks the spacing of its own wiring before it writes
``build/layout/slice8.gds``, and stops if two nets come too close. To run
DRC, LVS and the extraction on the slice:

::

   make layout-check

To redraw the picture above from the new GDS:

::

   make layout-png

Planted fault
-------------

The configuration of the slice plants one fault, which wires the drain of
one Mn2 unit (row 2, first column) to the N1 side. Mn1 then has eleven units
and Mn2 nine, the mirror loses its common centroid, and LVS must fail. In
the whole run above LVS caught it in every pixel (Mn1 with W = 22 um and Mn2
with W = 18 um against 20 um each).

Bias generator layout
---------------------

The bias generator (cell ``vfgen``) is drawn by its own script in
``layout/`` with the procedures of the slice: the kit's device generators,
rows whose terminals leave on metal2 for a channel of metal3 tracks, and
guard rings. It holds the 34 devices of the vfgen schematic in 423 fingers,
and is 197.6 um wide and 59.7 um tall. Its five bands are listed here from
the bottom. Every band is a ring with one channel inside, and the rows on
either side of the channel send all their terminals into it. A net that
several channels carry rises between them on metal4.

====  =====================================================  ======================  ======
Band  Row under the channel                                  Row over the channel    Ring
====  =====================================================  ======================  ======
1     Mfr (10 fingers)                                       Mfr (10 fingers)        p-tap
2     Mkp, Mkd, Mkg, Mr0, Mkf, Mkfd, Mka, Mkab, Mxf, Mxg,    none                    p-tap
      Mxa, Mi2, Mbd, Mbl0, Mbl1, Mbh0
3     Mpr, Mqb, Mqbb, Mql2, Mqh, Mql, Mgl, Mgh, Mi1, Mxb,    MrS, MrV, MrA           n-tap
      Mad, Mbh1, Mqd (45 fingers)
4     Mqd (72 fingers)                                       Mqd (72 fingers)        n-tap
5     Mqd (72 fingers)                                       Mqd (72 fingers), Mqdo  n-tap
====  =====================================================  ======================  ======

The three n-tap bands share one n-well. The fingers of a device share their
diffusion, and the devices of a matched group sit next to each other in one
row: the copies of the IREF mirror, the copies of the PR mirror, Mqdo
beside the divider, and the replicas. MrV has the finger of the pixel's Mv
(W = 8 um, L = 16 um) and MrS that of its Ms (W = 4 um, L = 4 um), drawn
by the same generator in the same orientation.

Every port is labelled on its metal3 track in the lowest channel that
carries it.

======================================  =========
Ports                                   Channel
======================================  =========
VSS, VFL                                band 1
IREF, RANGE, VF, VG, VA, VB, VBL, VBH   band 2
VDD                                     band 3
======================================  =========

The figures below come from the extracted layout, in the run
``make layout-check`` (``signoff run signoff/slice8.toml --only
drc,lvs,pex``) of 2026-12-21, after Mbl0 narrowed to W = 1 um.

=====================  ==================================================
Check                  Result
=====================  ==================================================
DRC                    no violation in the kit's KLayout deck or in Magic's full rules
LVS                    34 devices and 11 ports match
Area                   11,039 um2 (vfgen.area_um2)
Wiring capacitance     1,838 fF in all (vfgen.wiring_fF)
=====================  ==================================================

The drawn block drops the schematic's estimated wire loads. The extraction
gave the nodes that carry them the following capacitance to all other nets,
and the schematic now carries these values as its estimates:

======  ================  ===================
Node    Extracted (fF)    First estimate (fF)
======  ================  ===================
IREF    79.6              5 (Cw1)
A       65.3              5 (Cw2)
PR      24.6              3 (Cw3)
QD      410.0             3 (Cw4)
======  ================  ===================

With both cells extracted, ``signoff sim signoff/slice8.toml slice_step``
gave wrong_px = 0 on all three draws at each of tt, ss_cold and ff_hot,
one corner a run, with stored codes of 2 (bright) and 1 or 2 (dim).

To change a device, edit its line in the table at the top of the script,
which gives W, L, nf and mult as in the schematic and the drain, gate and
source nets of each copy. The band table below it places the devices, and a
device split over several rows is written with its finger count there
(``Mqd/72``). The script stops with an error unless the bands hold every
finger of every device, and checks the spacing of its wiring before it
writes ``build/layout/vfgen.gds``. ``make layout`` draws it together with
the slice and writes its LVS netlist without the estimated wire loads, and
``make layout-check`` checks both cells.
