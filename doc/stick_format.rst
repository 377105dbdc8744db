..
   ----------------------------------------------------------------------------
   stick_format.rst: stick grid format for Boxa cell layouts
   ----------------------------------------------------------------------------

==================
Boxa Stick Format
==================

A Boxa cell layout is drawn as a stick grid, a plain text file in which
every entry stands for one position of the sky130_fd_sc_hd template. The
grid is read left to right as alternating diffusion slots and gate
columns, starting and ending with a slot. It is read top to bottom as the
p diffusion row, an optional li1 run along it, up to three li1 tracks
mixed with poly rows, an optional li1 run along the n row and the n
diffusion row, with optional met1 rows riding on the row above them. The
converter turns the grid into GDS with fixed pitches and heights, so the
designer decides topology and the template decides geometry. Every error
is reported against the file, line and column of the entry at fault, and
no GDS is written when any check fails.

The inverter below is a complete stick file. Column 1 holds gate A, slot 0
carries the rails and the gate contact, and slot 2 carries the output Y
from the p diffusion through the li1 track to the n diffusion.

::

    cell boxa_case_inv
    #    0    1    2
    pw   .    0.42 .
    pt   .    hvt  .
    p    VPWR A    Y
    li   *A   .    Y
    n    VGND A    Y
    nw   .    0.42 .

The converter is run as ``python -m boxa layout CELL``. It reads the stick
from ``cells/CELL/CELL.stick`` and the port list from
``cells/CELL/cell.toml``, and writes ``build/gds/CELL.gds``. The options
``--stick PATH`` and ``--out PATH`` replace the two stick and GDS paths.

1. Grid
=======

Entries are separated by white space, and a ``#`` starts a comment that
runs to the end of the line. Every row of the grid, including the device
rows, must hold the same odd number of entries (at least three). Position
0 and every even position is a slot, and every odd position is a gate
column whose p and n transistors share one x position.

Positions are placed from left to right at the pitches below. A break
slot is drawn as two contacted slots on either side of a gap in the
diffusion, so it takes the break pitch in place of a single position. The
content is then centred in the smallest whole number of sites that holds
it, on the 0.005 um grid.

A slot between two gate columns can be widened from the ``sp`` row, which
gives the centre to centre distance of those two columns. The slot stays
centred between them, its diffusion runs unbroken from one gate to the
other, and every later position and the content width grow by the extra
pitch before the content is centred in whole sites. Where the
slot is also between gates of unequal width, the larger of the given pitch
and the 0.48 um width step applies. Wider slots are needed where gate
contacts sit on neighbouring columns, and where a poly jog or the end of
an li1 run passes a contact of another net (section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Quantity
     - Value
     - Note
   * - Slot centre to cell edge
     - 0.26 um
     - Diffusion ends 0.135 um from the edge before centring
   * - Slot to gate column
     - 0.21 um
     - Slot pitch along a diffusion is 0.42 um
   * - Break, left half to right half
     - 0.52 um
     - Two contacts across a 0.27 um diffusion gap
   * - Slot between gates of unequal width
     - 0.24 um
     - Each side, so that the wider device keeps 0.25 um of source or
       drain and the narrower gate stays 0.075 um from it
   * - Slot given in the ``sp`` row
     - Half the pitch
     - Each side. The pitch is at least 0.42 um, in steps of 0.01 um

The rows must follow the order below. The ``pw`` and ``nw`` rows are
required and the ``pt`` and ``sp`` rows are optional. These four may be
placed anywhere in the file, but they follow the same columns. The rows
from ``p`` to ``n`` without the ``m1`` rows form the stack, which sets
the height of every ``po`` row and the path of every vertical li1 join.

1. ``p``, exactly once, as the first grid row.
2. ``pl``, at most once, right below the ``p`` row. Only the ``m1`` row
   of the ``p`` row may come between them.
3. ``li``, up to three rows, and ``po`` rows in any number, in any order
   among themselves. A ``po`` row must sit right under the ``p`` or
   ``pl`` row, right over the ``n`` or ``nl`` row, or between two ``li``
   rows.
4. ``nl``, at most once, right above the ``n`` row.
5. ``n``, exactly once, below every other row of the stack.
6. ``m1``, after a ``p``, ``li`` or ``n`` row, never after another ``m1``,
   ``po``, ``pl`` or ``nl`` row.

2. Header Lines
===============

Three lines describe the cell as a whole. They take no grid entries.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Line
     - Meaning
   * - ``cell NAME``
     - Cell name, which must match the ``name`` of the cell table.
       Required.
   * - ``sites N``
     - Cell width in sites. It can widen the cell beyond what the grid
       needs but never narrow it. Optional.
   * - ``nets NAME ...``
     - Internal nets. Ports of the cell table are known without being
       listed, and a name must not be declared twice.

Net names start with a letter or underscore and contain letters, digits
and underscores.

3. Rows and Tokens
==================

Each row kind accepts the tokens listed below. A ``.`` marks an empty
position.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 58

   * - Row
     - Position
     - Token
     - Meaning
   * - ``p``, ``n``
     - Slot
     - ``net``
     - Contacted diffusion, with licons and a vertical li1 strip on the net
   * - ``p``, ``n``
     - Slot
     - ``~net``
     - Diffusion with no contact, such as the node between two series
       devices
   * - ``p``, ``n``
     - Slot
     - ``left|right``
     - Diffusion break. Each half is a net or ``~net``
   * - ``p``, ``n``
     - Gate column
     - ``net``
     - Gate net of the transistor in that row
   * - ``li``
     - Any
     - ``net``
     - li1 at the track height
   * - ``li``
     - Any
     - ``*net``
     - Gate contact (poly pad, licon and li1 pad)
   * - ``po``
     - Any
     - ``net``
     - Poly at the row height, joined to neighbouring entries of the net
       by a 0.15 um bar
   * - ``po``
     - Any
     - ``*net``
     - Gate contact (poly pad, licon, npc and li1 pad) at the row height,
       on the bar of its net
   * - ``pl``, ``nl``
     - Any
     - ``net``
     - li1 at the ``p`` or ``n`` contact height
   * - ``m1``
     - Any
     - ``net``
     - met1 at the height of the row above
   * - ``m1``
     - Any
     - ``@net``
     - mcon with a met1 pad, landing on the row above
   * - ``pw``, ``nw``
     - Gate column
     - Number
     - pfet or nfet width in um
   * - ``pt``
     - Gate column
     - ``hvt``
     - pfet type, the only one the template draws
   * - ``sp``
     - Slot
     - Number
     - Pitch in um of the two gate columns on either side of the slot

Breaks are defined by the ``p`` row. A slot that is a break there must be
written as ``left|right`` in the ``n`` row and as ``left|right`` or ``.``
in the ``li``, ``po``, ``pl``, ``nl`` and ``m1`` rows, and a ``|`` is
refused anywhere else. A break cannot be placed in the first or last
slot. Device rows carry ``.`` in every slot. The ``sp`` row holds ``.`` on
every gate column, and a number only on a slot between two gate columns
of one diffusion, never on a break or on the first or last slot.

VPWR may appear in the ``p`` row and VGND in the ``n`` row only, and a
gate cannot be tied to either rail. The rails are drawn by the template,
so VPWR and VGND are refused in ``li``, ``po``, ``pl``, ``nl`` and ``m1``
rows. A contacted rail slot is joined to its rail by li1. The ``*`` prefix
is taken in ``li`` and ``po`` rows only and the ``@`` prefix in ``m1``
rows only, so ``pl`` and ``nl`` rows hold plain net names.

3.1 Connections
---------------

Wires are formed from the grid as follows.

- Two neighbouring entries of one net in an ``li``, ``pl``, ``nl`` or
  ``m1`` row are joined by a straight wire of that layer, and in a ``po``
  row by a 0.15 um poly bar. A ``pl`` or ``nl`` run therefore crosses the
  devices between its entries.
- An entry that holds li1 is joined by vertical li1 to the next row down
  the stack that holds li1 at the same position, if that is the same net.
  An ``li`` row that holds ``.`` there stops the join, while ``pl``,
  ``nl`` and ``po`` rows that hold no li1 there let it pass. A ``po`` row
  holds li1 only at its ``*net`` contacts. Where a diffusion row is one of
  the two, only slots are joined, and an uncontacted ``~net`` is never
  joined. ``pl`` and ``nl`` entries join at gate columns too.
- A ``p`` and an ``n`` contact of one net in one slot are therefore
  joined whenever only ``pl``, ``nl`` and ``po`` rows without li1 at that
  slot lie between them. An ``li`` row with ``.`` in the slot keeps them
  apart.
- Entries of one net at the same position in two consecutive ``po`` rows
  are joined by 0.15 um vertical poly. ``li`` rows between the two ``po``
  rows do not matter.
- An ``m1`` entry is joined by vertical met1 to an entry of the same net at
  the same position in the previous ``m1`` row.

3.2 Gate Contacts and mcons
---------------------------

A ``*net`` on a gate column requires that column's p or n gate to be that
net. A ``*net`` on a slot of an ``li`` row is tied by poly to each
neighbouring gate column of that net, and on a break half only to the
gate on its own side. A ``*net`` on a slot of a ``po`` row gets no such
tie. It reaches a gate through the bar of its row, or by touching the
gate beside it, which its pad does only at the default 0.21 um from slot
to gate.

Every gate needs a contact that it reaches through poly of its own net,
that is gate poly, pads, bars and vertical poly that touch. A split gate
(a p gate net that differs from the n gate net) needs one contact for
each part. Its p poly runs down to the lowest p contact or ``po`` bar of
the p net on that column, and its n poly runs up to the highest n contact
or ``po`` bar of the n net. Every ``po`` contact and bar must in turn
reach a gate of its net.

An ``@net`` on a track must sit on an ``li`` entry of the same net (plain
or ``*net``). An ``@net`` on a diffusion row must sit on a contacted slot
of the same net and fit on its li1 strip.

3.3 Poly Rows
-------------

A ``po`` row draws poly bars and gate contacts at a height that follows
from its neighbours in the stack. Its level is set as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Place in the stack
     - Level
     - Height
   * - Right under ``p`` or ``pl``
     - Upper
     - Bar top 0.075 um below the lowest p diffusion within 0.075 um of
       the bar in x. Contact licon top 0.235 um below the lowest p
       diffusion within 0.235 um of the licon in x
   * - Right over ``n`` or ``nl``
     - Lower
     - Bar bottom 0.075 um above the highest n diffusion within 0.075 um
       of the bar in x. Contact licon bottom 0.19 um above the highest n
       diffusion within 0.19 um of the licon in x
   * - Between two ``li`` rows
     - Middle
     - Midway between the two track heights, on the 0.005 um grid. The bar
       and the contacts are centred on it
   * - Anywhere else
     - Refused
     -

In an upper row the bar of a net is lowered, where needed, so that its
top meets the top of the lowest contact pad of its run. In a lower row
it is raised to meet the bottom of the highest pad. A bar entry on a gate
column joins the gate part of its net there, so on a split column the p
gate is stretched down to the bar or the n gate up to it. Two consecutive
``po`` rows with a net at one slot, one under the p row and one over the
n row, carry a p gate to the n gate of a neighbouring column as a Z
shaped jog.

A bar of another net may cross a split column in the gap between its p
and n gates, and the spacing checks decide whether it fits. Because each
contact follows its own device, the gap between a p contact in an upper
row and an n contact in a lower row at one position shrinks as the two
devices widen (section 4).

3.4 li1 Along the Diffusion Rows
--------------------------------

A ``pl`` row draws li1 centred at y = 2.275 um, the height of the p
diffusion contacts, and an ``nl`` row draws it at y = 0.445 um, the
height of the n contacts. An entry in a contacted slot lies on the strip
of that slot, and neighbouring entries of one net are joined, so the li1
runs over the devices between them. A run can end on a gate column and
continue down (``pl``) or up (``nl``) that column by a vertical li1 join,
which must stand at least two positions from the contact strip that the
run starts on (section 5.2). A run of one net over a contacted slot of
another net is refused by the li1 spacing check.

4. Template
===========

The converter draws every cell on the values below. They are fixed by the
template and cannot be changed from a stick file.

.. list-table::
   :header-rows: 1
   :widths: 48 20 32

   * - Quantity
     - Value
     - Note
   * - Site width
     - 0.46 um
     -
   * - Cell height
     - 2.72 um
     -
   * - nfet width
     - 0.42 to 0.65 um
     - Bottom edge at y = 0.235 um
   * - pfet width
     - 0.42 to 1.00 um
     - Top edge at y = 2.485 um
   * - Device width grid
     - 0.005 um
     -
   * - Gate length
     - 0.15 um
     - Poly runs from y = 0.105 to 2.615 um
   * - li1 track, one track
     - 1.34 um
     -
   * - li1 tracks, two tracks
     - 1.745, 0.93 um
     - Top to bottom
   * - li1 tracks, three tracks
     - 1.745, 1.34, 0.93 um
     - Top to bottom
   * - met1 row on the ``p`` row
     - 2.225 um
     -
   * - met1 row on the ``n`` row
     - 0.495 um
     -
   * - met1 row on a track
     - Track height
     -
   * - met1 strap band
     - 0.38 to 2.34 um
     - Clear of the 0.48 um met1 rails
   * - Wire widths
     - 0.17 um li1, 0.23 um met1
     -
   * - Gate contact pad
     - 0.27 x 0.33 um poly, 0.33 x 0.17 um li1
     - Centred on the position and track
   * - mcon pad
     - 0.29 x 0.23 um met1
     -
   * - Diffusion contacts
     - One 0.17 um licon per slot
     - Centred at y = 2.275 um (p) and 0.445 um (n), so that every strip
       stays clear of the li1 tracks
   * - Pitch for gate contacts on neighbouring columns, top and bottom
       tracks
     - 0.42 um
     - The default pitch
   * - Pitch for gate contacts on neighbouring columns, adjacent tracks
     - 0.48 um
     - Poly pads closer than 0.21 um in y, so 0.21 um is needed in x
   * - Pitch for gate contacts on neighbouring columns, one track
     - 0.50 um
     - li1 pads 0.17 um apart
   * - Poly bar and vertical poly of a ``po`` row
     - 0.15 um wide
     -
   * - ``pl`` row
     - 2.275 um
     - The p contact height
   * - ``nl`` row
     - 0.445 um
     - The n contact height
   * - Middle ``po`` row, top and middle of three tracks
     - 1.54 um
     - 1.5425 um on the 0.005 um grid
   * - Middle ``po`` row, two tracks
     - 1.34 um
     -
   * - Middle ``po`` row, middle and bottom of three tracks
     - 1.135 um
     -

The track heights put a gate contact on the top track exactly 0.235 um
from a 0.42 um pfet and a contact on the bottom track exactly 0.19 um from
a 0.42 um nfet. A wider device therefore moves its gate contacts to the
middle track, to a track further from that diffusion or to a ``po`` row,
whose contacts follow the device.

The contact pitches are measured between gate contacts on the gate
columns themselves. Adjacent tracks are 0.405 um (top and middle) and
0.41 um (middle and bottom) apart, and the two tracks of a two-track cell
count as top and bottom. A split gate column carries contacts on the top
and bottom tracks, so a neighbouring column can carry a contact only
across a slot widened to 0.48 um (middle track) or 0.50 um (top or bottom
track). The converter's spacing checks accept each pair at its pitch and
refuse the adjacent-track pair at 0.47 um and the one-track pair at
0.49 um (``python -m pytest tests/test_stick.py`` at commit bada540).

A contact in an upper or lower ``po`` row is centred at the heights
below when the devices beside it have one width. Every device within
0.235 um (p) or 0.19 um (n) of the licon in x counts, and the widest of
them sets the height.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Device beside the contact
     - Upper row
     - Lower row
   * - 0.42 um
     - 1.745 um
     - 0.93 um
   * - 0.65 um
     - 1.515 um
     - 1.16 um
   * - 0.80 um (pfet)
     - 1.365 um
     -
   * - 1.00 um (pfet)
     - 1.165 um
     -

The limits below follow from the ``po``, ``pl`` and ``nl`` rows and the
spacings of section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Construct
     - Limit
     - Binding rule
   * - Z jog through a slot, with a contact on each column beside it
     - Slot pitch 0.84 um or more
     - Poly 0.21 um from the jog to each pad
   * - Run ending on a gate column beside a contact strip of another net
     - Slot pitch 0.68 um or more
     - li1 0.17 um
   * - Split column with an upper and a lower contact
     - pfet plus nfet width 1.115 um or less
     - Poly 0.21 um between the pads
   * - Contact in the middle row at 1.54 um
     - pfet 0.625 um or less
     - Contact 0.235 um from the p diffusion
   * - Contact in the middle row at 1.34 um
     - pfet 0.825 um or less
     - Contact 0.235 um from the p diffusion
   * - Contact in the middle row at 1.135 um
     - nfet 0.625 um or less
     - Contact 0.19 um from the n diffusion
   * - Bar in the middle row at 1.34 um
     - pfet 0.995 um or less
     - Poly 0.075 um from the p diffusion

Contacts on neighbouring columns of one ``po`` row sit at one height
when the devices beside them match, so they take the one-track pitch of
0.50 um.

The converter accepts each construct at its limit and refuses it one
step past it, 0.005 um in width or 0.01 um in slot pitch. A slot pitch
step moves a column 0.005 um from the slot, so the jog and the run are
refused 0.005 um under their spacing, while two contacts on neighbouring
columns are refused 0.01 um under it. Magic DRC of the accepted cells
at their limits finds no error other than the tap and latch-up rules
(nwell.4, LU.2, LU.3) that every cell without taps has (``python -m
pytest tests/test_stick_constructs.py`` at commit f1ecf9e).

4.1 Layers
----------

The GDS contains one cell, named by the ``cell`` line, with the layers
below. Shapes of one layer are merged before writing, except licon and
mcon.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Layer
     - GDS
     - Contents
   * - nwell
     - 64/20
     - x from -0.19 um to the cell width plus 0.19 um, y from 1.305 to
       2.91 um
   * - diff, poly, licon
     - 65/20, 66/20, 66/44
     - Devices and contacts
   * - npc
     - 95/20
     - 0.10 um around each gate contact, merged when closer than 0.27 um
       and run out to a cell edge within 0.27 um. At the edge it covers
       y = 0.975 to 1.345 um, the band that the kit's cells carry at
       their sides, so that an abutting kit cell's npc meets it without a
       neck under the 0.27 um width
   * - li1, mcon, met1
     - 67/20, 67/44, 68/20
     - Wires, rails and one rail mcon per site
   * - nsdm, psdm
     - 93/44, 94/20
     - Implants, reaching 0.125 um past the widest device of each row
   * - hvtp
     - 78/44
     - y from 1.25 to 2.72 um
   * - li1 pin, li1 label
     - 67/16, 67/5
     - Every li1 shape of a signal port, one label per port
   * - met1 pin, met1 label
     - 68/16, 68/5
     - VPWR at y = 2.72 um and VGND at y = 0, each 0.48 um wide
   * - Well pins and labels
     - 64/16, 64/5, 122/16, 64/59
     - VPB and VNB
   * - areaid.sc, outline
     - 81/4, 235/4
     - The whole cell, a whole number of sites by 2.72 um

5. Checks and Errors
====================

Errors are printed as ``error: FILE:LINE:COLUMN: message``, and the
command exits with status 1 without writing GDS. Lines and columns count
from 1 and point at the entry at fault. An error about the cell as a
whole names the ``cell`` line, and a missing file is reported at 0:0.

5.1 Grid and Token Errors
-------------------------

The reader checks the file before anything is drawn. Its messages are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Cause
   * - ``stick file not found``
     - The stick path does not name a file
   * - ``unknown row 'X'``
     - A line starts with a word that is not a row kind or header
   * - ``ragged row: N entries where the grid has M``
     - A row differs in length from the ``p`` row
   * - ``unknown net 'X'``
     - A name is neither in ``nets`` nor a port of the cell table
   * - ``bad net name 'X'``, ``net 'X' declared twice``
     - Net naming
   * - ``cell takes one name``, ``sites takes one whole number``, ``no
       cell line``
     - Header lines
   * - ``no p row``, ``no n row``, ``no pw row``, ``no nw row``, ``second
       p row`` and the same for other rows (``second pl row``, ``second nl
       row``)
     - A missing or repeated row
   * - ``the first grid row must be p``, ``X row below the n row`` (for
       ``li``, ``po``, ``pl`` and ``nl``), ``an m1 row must follow a p, li
       or n row``
     - Row order
   * - ``the pl row must sit right below the p row``
     - A ``pl`` row after another row of the stack
   * - ``the nl row must sit right above the n row``
     - An ``li`` or ``po`` row between the ``nl`` and ``n`` rows, reported
       on that row
   * - ``a row needs an odd number of entries, slots around columns``
     - An even row length, or fewer than three entries
   * - ``the template holds three li1 tracks``
     - A fourth ``li`` row
   * - ``a break slot takes left|right``, ``a break must be drawn in the
       p row first``, ``a break cannot sit at the cell edge``
     - Break syntax
   * - ``VGND cannot sit in the p row``, ``a gate tied to a rail is not
       drawn``, ``rails are drawn by the template``
     - Rail use
   * - ``width 'X' is not a number``, ``slots carry no device entry``,
       ``pfet type 'X' is not one the template draws (hvt)``
     - Device rows
   * - ``slot pitch 'X' is not a number``, ``gate columns carry no slot
       pitch``, ``a break slot takes no slot pitch``, ``a slot pitch cannot
       sit at the cell edge``
     - Slot pitch row

5.2 Drawing Errors
------------------

The converter then draws the cell and checks it against the template.
Its messages are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Cause
   * - ``stick draws X, the cell table is Y``
     - The ``cell`` line and the cell table disagree
   * - ``the grid needs N sites, more than the M given``
     - ``sites`` is too small for the grid
   * - ``nfet width W um is under the minimum of 0.42 um``, and the same
       for a pfet
     - Width below 0.42 um
   * - ``nfet width W um is over the 0.65 um that the template rows
       hold``, and 1.0 um for a pfet
     - Width above the template row
   * - ``nfet width W um is off the 0.005 um grid``
     - Width not a multiple of 0.005 um
   * - ``slot pitch P um is under the minimum of 0.42 um``
     - Slot pitch below 0.42 um
   * - ``slot pitch P um is off the 0.01 um grid``
     - Slot pitch not a multiple of 0.01 um
   * - ``a po row must sit under the p row, over the n row or between two
       li rows``
     - A ``po`` row with no level, reported at its first entry
   * - ``contact to X has no X gate beside it``
     - A slot contact in an ``li`` row with no gate of its net beside it,
       or a ``po`` contact whose poly reaches no gate of its net
   * - ``contact to X on a column whose gates are P and N``
     - A column contact to another net, in an ``li`` or ``po`` row
   * - ``gate X has no contact``, ``split gate P/N needs a contact for
       each part``
     - A gate, or a part of a split gate, that reaches no contact through
       poly of its net
   * - ``poly of X reaches no gate``
     - A ``po`` bar that reaches no gate of its net
   * - ``mcon to X lands on no X li1``, ``mcon to X lands on no X
       diffusion contact``
     - An mcon with nothing of its net below it
   * - ``met1 strap leaves the band 0.38 to 2.34 um``
     - met1 would come closer than 0.14 um to a rail
   * - ``pin X has no li1 shape``
     - A signal port of the cell table gets no li1
   * - ``LAYER of X is G um from LAYER of Y (line L, column C); S um is
       needed``
     - Spacing between two nets
   * - ``LAYER of X leaves a gap of G um within itself; S um is needed``
     - A slit, notch or hole in the merged li1, met1 or poly of one net
   * - ``met1 of X encloses a hole of A um2; 0.14 um2 is needed``
     - A ring of one net's met1 around a hole smaller than the kit's least
       hole area (rule m1.7)
   * - ``LAYER of X joins nothing: it lies on no path between two contacts
       of X``
     - An li1 or met1 entry of a signal net without two paths, meeting
       only at the entry, to two contacts of its net (diffusion licons or
       gate contacts). An mcon entry counts as its met1 and its cut, so a
       pad that touches nothing but li1 through its cut joins nothing. The
       li1 of a signal port is its pin and is not held to this
   * - ``gate contact is G um from the p diffusion; 0.235 um is needed``,
       and 0.19 um for the n diffusion
     - Gate contact too close to a diffusion
   * - ``poly of X is G um from the p diffusion; 0.075 um is needed``,
       and the same for the n diffusion
     - Poly that is not a gate, such as a bar, a jog or a contact pad, too
       close to a diffusion

The spacing check compares shapes of different nets with the limits
below, measured as the larger of the x and y gaps. Separate mcons and
separate gate contacts of one net are compared as well.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Pair
     - Minimum
   * - li1 to li1
     - 0.17 um
   * - met1 to met1, rails included
     - 0.14 um
   * - poly to poly
     - 0.21 um
   * - mcon to mcon
     - 0.19 um
   * - Gate contact to gate contact
     - 0.17 um
   * - Gate contact to n diffusion
     - 0.19 um
   * - Gate contact to p diffusion
     - 0.235 um
   * - Poly other than a gate to any diffusion
     - 0.075 um

On one track, li1 entries of different nets at neighbouring positions are
0.04 um apart and are refused, while one empty position between them
leaves 0.25 um. A gate contact pad one empty position from li1 of another
net is exactly 0.17 um away and is accepted.

Shapes of one net are compared too, unless they touch. Two gate contacts
of one net placed two positions apart on one track are 0.09 um apart in
li1 and 0.15 um apart in poly, and the converter refuses them. Such
contacts must be placed on different tracks or merged into one slot
contact.

The li1, met1 and poly of one net are then merged, and a slit, notch or
hole in the merged shape narrower than the layer spacing is refused as
well. The grids below are refused in this way, and with the check left
out Magic reports the same gaps as li.3 and li.c2 (li1) or poly.2 (poly)
(``python -m pytest tests/test_stick_constructs.py`` at commit f1ecf9e).

- A ``pl`` or ``nl`` run from a slot contact to the gate column beside
  it, continued along that column, leaves 0.04 um of li1 between the
  column join and the contact strip, which reaches 0.08 um past the run.
  The join must stand at least two positions from the strip, for
  example past an uncontacted slot.
- A slot contact on the bottom track ties its two gates with a poly strap
  0.17 um under a middle row bar at 1.34 um.
- A ``po`` contact in a widened slot, joined by its bar to the gates
  beside it, stands off them above and below the bar (0.13 um in a
  0.68 um slot).

A ring of one net's met1 that encloses a hole smaller than 0.14 um2 is
refused too, because the kit's rule m1.7 bounds the area of a met1 hole.
Three met1 rows over the tracks, full from column 1 to column 3 in the
first and the last and broken between them in the second, enclose a hole
0.585 um tall and 0.23 um narrower than the column pitch: 0.1404 um2 at
a pitch of 0.47 um, accepted, and 0.1346 um2 at 0.46 um, refused. With
the check left out the refused ring converts and the kit's KLayout deck
(sky130A_mr.drc, back end) reports m1.7 on it and nothing of that rule on
the accepted ring; Magic's deck as installed has no hole rule. The wiring
search of section 6 first wired boxa_fa_1 with such rings, which
signoff's drc reported as m1.7.

6. Wiring Search
================

The li and m1 rows of a cell can be filled by ``tools/route.py`` from a
placement, which is a stick file whose device, ``sp`` and ``po`` rows are
its own and whose ``li`` and ``m1`` rows hold ``.`` wherever the search
may choose. Entries given in those rows are kept. The search needs
the ``route`` extra of pyproject.toml (python-sat, pinned), which ``make``
installs.

::

    python tools/route.py CELL PLACEMENT --out STICK [--shrink N] [--tlef PATH] [--tracks PATH]

It draws every choice of net and form (li1, gate contact, met1, mcon) at
every position with the converter's template values, refuses each pair
of choices that the spacing table of section 5.2 refuses, and asks a SAT
solver for a choice that contacts every gate. Each net is then checked for
connection, and a wiring in which a net falls apart is cut off by a clause
that asks for one more wire of that net beside one of its pieces, until
every net is whole. The stick is then drawn by the converter, and a grid
that the converter still refuses (a notch that the pairwise table cannot
see) is cut off in the same way. The search then asks for fewer entries,
one less each time, until it finds none within its count of rounds, and
the stick with the fewest entries is written with a header that names the
search. ``--shrink N`` bounds how many wirings with fewer entries are
looked for after the first (40 by default); ``--shrink 0`` keeps the first
wiring that the converter accepts, which boxa_fa_1's stick is: on a
22-site placement of the same order, a search for fewer entries ran 12
minutes without finding a smaller wiring and was stopped. A grid that the converter refuses for a met1 hole
(section 5.2) is cut off like one refused for a notch. An entry that the
converter finds joining nothing (section 5.2) is dropped, one at a time,
before the stick is written, and a net with one contact gets no met1 and,
unless it is a signal pin, no li1.

By default every wire must join two others of its net, which settles far
sooner but can miss a wiring that needs a stub to fill a notch.
``--complete`` drops that rule. Gates of split columns are not contacted
by the search, so their contacts must be given in ``po`` rows. The search
draws no ``pl`` or ``nl`` row and puts no contact on a slot of a ``po``
row. Two shapes of one net closer than the spacing are taken only where
one other shape of the net fills the gap between them, which can refuse a
wiring that the converter would accept. A placement that the search
cannot route is therefore one that has no wiring within these limits. The exit
status is 0 for a routed stick, 2 when no wiring exists in the given rows
and 1 for an error in the placement.

Every signal pin keeps a free landing for the router's li1-to-met1 via.
The search reads the via (an mcon under a met1 pad) and the met1 rules from
the platform's technology LEF, and the met1 tracks from its
``make_tracks.tcl`` (``--tlef`` and ``--tracks`` name other files), and
fails with the file's name when one is missing or garbled. A landing is a
place on the pin's li1 (a track entry, a gate contact pad or a diffusion
contact strip) where no met1 of another net comes within the met1 spacing
of the pad, no mcon of another net within the mcon spacing of the cut, and
a met1 stub of three least widths can leave the via in one of the four
directions with the same clearance.
