..
   ----------------------------------------------------------------------------
   gdi_stage.rst: schematic studies of the XOR/XNOR and full adder stages
   ----------------------------------------------------------------------------

====================
Boxa GDI Stage Study
====================

The XOR/XNOR stage of Boxa drives its XOR node ``xr`` from two GDI cells
in parallel. One has its gates on A, the other on the inverse ``an``, and
both take their sources from the B inverter (``bn``) and the B buffer
(``bb``), so that ``xr = A ? bn : bb``. Whatever level ``xr`` must take, a
pfet and an nfet pass it together, so the node swings from rail to rail
with every bulk on VPB or VNB and needs no restorer. An inverter makes
``xnr`` from ``xr``, and output inverters drive X and XN. boxa_xnx2_1 is
drawn on this stage, and boxa_fa_1 is to be built on it.

The stage was chosen by the schematic study below, run before the cell
was drawn, and then checked on the extracted netlist of the drawn cell.
The second stage of boxa_fa_1, which makes SUM and COUT from ``xr`` and
``xnr``, was chosen on the schematics by the study of section 6.

1. Candidates
=============

Five stages were compared with the kit's xor2_1 and xnor2_1. Each keeps
every GDI source an internal node driven from the rails (the architecture,
section 2.1, rule 7), and each has A, B and output inverters around its
core. The decks are in ``benches/study/`` and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Stage
   * - ``latch_drawn.sp``
     - GDI cells on A for ``xr`` and ``xnr``, a full cross-coupled latch
       of minimum devices, and high-threshold GDI pfets, as boxa_xnx2_1
       was first drawn.
   * - ``latch_weak.sp``
     - The same with 0.50 um restorer nfets and standard-threshold GDI
       pfets, so that the pass path can overpower the latch.
   * - ``cpl_platch.sp``
     - An nfet pass network on A and ``an`` with a cross-coupled pfet
       pair that lifts the degraded highs.
   * - ``tg_pair.sp``
     - Two GDI cells per node, gates on A and ``an``, for ``xr`` and for
       ``xnr``: eight pass devices.
   * - ``tg_single.sp``
     - Two GDI cells for ``xr`` only, and an inverter for ``xnr``: four
       pass devices.

The three stages without a latch carry the buffer and output sizing of
the drawn cell: 0.80 um pfets in the A, B and B buffer inverters, a
0.65 um pfet in the X inverter and minimum devices elsewhere. The first
latch stage keeps the sizing of the first drawn cell, and the weakened one
has 0.65 um output pfets.

2. Method
=========

Each stage runs on its schematic with the kit's combined models at tt
(1.80 V), ss (1.60 V), ff (1.95 V), sf and fs (1.80 V), each at -40 C,
25 C and 100 C: 15 conditions, one ngspice run each, one thread per run
and one folder per run. One transient drives every ordered pair of
different input vectors with 10 ns holds, ramps of the kit's index-2
transition (53.1 ps from 20% to 80% on a straight ramp) and the kit's
index-2 load (2.68 fF) on each output. Gear integration is used, because
with the trapezoidal method the source currents of an idle cell rang by
several hundred nA.

The figures are those of the truth bench and the comparison bench
(``boxa.measure``), taken from the one transient:

- errors are holds after the first whose outputs end more than 10% from
  the right rail, and an edge that fails is a single-input step on which
  an output does not cross half the supply;
- the worst delay is taken from 50% of the input to 50% of the output over
  every single-input edge in every side state, and the energy is the mean
  over those edges of the energy from VPWR and the input pins;
- the high below supply is the largest drop of a high ``xr`` or ``xnr``
  under the corner's supply, the highest low the highest low level, each
  sampled at the end of a hold;
- static current is the current out of VPWR and out of every input held
  high at the end of each hold, the largest over the holds.

Widths are drawn where a cell was drawn, read from the kit's LEF for the
kit pair, and otherwise counted from gate columns and diffusion breaks
(section 4).

The tables of section 3 were made by ``python -m boxa.study`` and
``python -m boxa.study --table`` at commit 462b277 (``make study``), on
8 cores with 8 workers.

3. Results
==========

The table below gives the failing conditions, transistors, width and
delay of each stage. The tt and ss columns give the worst delay at tt 25 C
with the energy per input edge, and the worst delay at ss 100 C.

.. list-table::
   :header-rows: 1

   * - Stage
     - Transistors
     - Width (sites)
     - Fails at
     - tt 25 C
     - ss 100 C
     - Worst delay
   * - kit xor2_1 and xnor2_1
     - 20
     - 14, kit LEF
     - none
     - 121 ps, 22.5 fJ
     - 175 ps
     - 219 ps at ss -40 C
   * - GDI on A, full latch, as first drawn
     - 16
     - 13, drawn
     - tt -40 C, ss -40 C, ff -40 C, ff 25 C, sf -40 C, sf 25 C, sf 100 C
     - 441 ps, 47.0 fJ
     - 481 ps
     - 818 ps at ss 25 C
   * - GDI on A, latch with 0.50 um restorer nfets, pfet_01v8 pass
     - 16
     - 13 or more, not drawable
     - none
     - 295 ps, 37.6 fJ
     - 438 ps
     - 924 ps at sf -40 C
   * - nfet pass network, cross-coupled pfet pair
     - 16
     - 11 or more, not drawable
     - none
     - 191 ps, 24.1 fJ
     - 294 ps
     - 326 ps at ss -40 C
   * - two GDI cells per node, gates on A and its inverse
     - 18
     - 14, counted
     - none
     - 193 ps, 23.0 fJ
     - 297 ps
     - 329 ps at ss -40 C
   * - one two-GDI node, complement by an inverter
     - 16
     - 12, drawn
     - none
     - 197 ps, 22.8 fJ
     - 307 ps
     - 384 ps at ss -40 C

The levels, static current and settling of each stage are given below,
each as the worst over the 15 conditions.

.. list-table::
   :header-rows: 1

   * - Stage
     - High below supply
     - Highest low
     - Static tt 25 C / ss 100 C
     - Static, worst
     - Latest settle
   * - kit xor2_1 and xnor2_1
     - n/a
     - n/a
     - 4.554 / 6.021 nA
     - 6.023 nA at sf 100 C
     - 0.40 ns at ss -40 C
   * - GDI on A, full latch, as first drawn
     - 1.698 V at sf -40 C
     - 1.950 V at ff -40 C
     - 0.027 / 0.020 nA
     - 162070.331 nA at ff 25 C
     - 10.00 ns at tt -40 C
   * - GDI on A, latch with 0.50 um restorer nfets, pfet_01v8 pass
     - 0.001 V at ff 100 C
     - 0.000 V at tt -40 C
     - 0.584 / 3.546 nA
     - 168.509 nA at ff 100 C
     - 1.03 ns at sf -40 C
   * - nfet pass network, cross-coupled pfet pair
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.026 / 0.019 nA
     - 0.630 nA at ff 100 C
     - 0.48 ns at ss -40 C
   * - two GDI cells per node, gates on A and its inverse
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.033 / 0.025 nA
     - 0.682 nA at ff 100 C
     - 0.49 ns at ss -40 C
   * - one two-GDI node, complement by an inverter
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.028 / 0.020 nA
     - 0.630 nA at ff 100 C
     - 0.51 ns at ss -40 C

The first drawn cell fails at seven of the 15 conditions. At -40 C and at
sf its high-threshold GDI pfets, in series with the B buffer's pfet, do not
overpower the restorer nfet, so the latch holds its old state and draws
up to 160 uA. Long restorer nfets and standard-threshold pass pfets make
the latch lose everywhere, but the fight still costs 0.9 ns at sf -40 C,
about 60% more energy than the stages without a latch, and 169 nA at
ff 100 C. The three stages without a latch work at every condition,
within 20% of each other in worst delay and 6% in energy. On the
schematics they take about 1.6 times the delay of the kit pair and about
its energy.

4. Choice
=========

The stage chosen is ``tg_single``, two GDI cells on ``xr`` and an inverter
for ``xnr``. The three stages without a latch differ little in delay and
energy, so the choice follows the library's goal of least area:

- ``tg_single`` has four pass devices and was drawn in 12 sites
  (boxa_xnx2_1).
- ``tg_pair`` has eight pass devices and two joined nodes. By the contact
  placement that the drawn cell needed, each of its four GDI columns
  needs a diffusion break beside it, which gives nine columns and four
  breaks, 14 sites. It was not drawn.
- ``cpl_platch`` has nine nfets and seven pfets. The template puts a pfet
  and an nfet in every gate column, so it cannot be drawn without two
  unused pfets, and by column count it takes 11 sites or more. Its pfet
  pair also fights the pass path on every edge, which rule 6 allows only
  with margin at every corner.
- ``latch_weak`` needs 0.50 um gates, which the template does not draw,
  and would be no narrower than the 13 sites of the first cell.

The cost of ``tg_single`` is one more inverter delay on X, which is why
its worst arc ends on X.

5. The Drawn Cell
=================

boxa_xnx2_1 has eight gate columns, one diffusion break and two slots
widened to 0.84 um in 12 sites. The two GDI columns stand side by side
with their gates crossed, A and ``an`` each on one pfet and one nfet, so
the slots on either side of ``xr`` hold ``bn`` and ``bb`` in both rows
and each is joined from row to row. A is carried from the left column's
nfet to the right column's pfet by a Z jog through the ``xr`` slot, which
takes the one more pitch that a fully crossed pair needs, and ``an`` is
contacted on both columns. The ``bb`` slot is widened because at the
0.48 um width-step pitch the pair's gate contacts leave no room for the
li1 that joins its contacts. The placement is
``cells/boxa_xnx2_1/boxa_xnx2_1.place`` and its li1 and met1 rows are
filled by ``tools/route.py``. The 10-site aim is missed, and no wiring
exists for the narrower placements of ``cells/boxa_xnx2_1/narrower/``
(``make route-study``). The A, B and B buffer pfets are 0.80 um and the X
pfet is 0.65 um. No kept study chose those widths: the runs that chose
them for the first drawing of this stage are not in the repository, so
they are not cited as a result here, and the figures below are those of
the redrawn cell.

The table below gives the drawn cell and the kit pair, both as
``signoff extract`` writes them, over the same 15 conditions. It was made
by ``python -m boxa.study --extracted --out build/study_extracted`` and
the same with ``--table``, at commit 0ade18d (``make study``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Transistors
     - Width (sites)
     - Fails at
     - tt 25 C
     - ss 100 C
     - Worst delay
   * - kit xor2_1 and xnor2_1, extracted
     - 20
     - 14
     - none
     - 163 ps, 31.1 fJ
     - 243 ps
     - 297 ps at ss -40 C
   * - boxa_xnx2_1, extracted
     - 16
     - 12
     - none
     - 322 ps, 37.7 fJ
     - 544 ps
     - 676 ps at ss -40 C

.. list-table::
   :header-rows: 1

   * - Stage
     - High below supply
     - Highest low
     - Static tt 25 C / ss 100 C
     - Static, worst
     - Latest settle
   * - kit xor2_1 and xnor2_1, extracted
     - n/a
     - n/a
     - 10.673 / 11.477 nA
     - 11.477 nA at ss 100 C
     - 0.50 ns at ss -40 C
   * - boxa_xnx2_1, extracted
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.028 / 0.029 nA
     - 0.639 nA at ff 100 C
     - 0.83 ns at ss -40 C

On the extracted netlists the cell is about 2.0 times as slow as the kit
pair at tt and uses about 1.2 times its energy, where the schematics gave
1.6 times the delay and the same energy, because its five internal nodes
carry 9.26 fF of wiring between them in the extracted netlist, and the
widened ``xr`` and ``bb`` slots add diffusion. The
comparison at the sign-off corners is in ``reports/kit_comparison.md``.

6. Full Adder Second Stage
==========================

boxa_fa_1 takes the stage of section 4 as its first stage and adds a CIN
inverter (``cn``) and a second stage that makes ``sumn``, the inverse of
SUM, and ``coutn``, the inverse of COUT. Output inverters drive SUM and
COUT from them. The second stage was chosen on the schematic before the
cell was drawn.

6.1 Candidates
--------------

Eight stages were compared with the kit's fa_1. Every candidate has the
first stage of ``tg_single`` or, where the table says so, that of
``tg_pair``, with pfet_01v8_hvt pfets, every nfet body on VNB and every
pfet body on VPB. Every device is 0.42 um wide unless the
table below says otherwise. The decks are in ``benches/study/``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Deck
     - Transistors
     - Second stage
   * - ``fa_gdi_single.sp``
     - 22
     - One GDI cell per node, as in the GDI full adder paper: ``sumn``
       from a cell gated by CIN with ``xr`` on its nfet and ``xnr`` on its
       pfet, ``coutn`` from a cell gated by ``xr`` with ``cn`` on its nfet
       and ``an`` on its pfet.
   * - ``fa_tg.sp``
     - 26
     - ``sumn = CIN ? xr : xnr`` from two GDI cells gated by CIN and
       ``cn``, and ``coutn = xr ? cn : an`` from two GDI cells gated by
       ``xr`` and ``xnr``.
   * - ``fa_tg_xgate.sp``
     - 28
     - As ``fa_tg``, but ``sumn = xr ? cb : cn`` from two GDI cells gated
       by ``xr`` and ``xnr``, with a CIN buffer ``cb``, so that ``xr`` and
       ``xnr`` drive gates only.
   * - ``fa_tg_wide.sp``
     - 26
     - ``fa_tg`` with 0.80 um pfets in the A, B and B buffer inverters, as
       boxa_xnx2_1 has them.
   * - ``fa_tg_out.sp``
     - 26
     - ``fa_tg`` with 0.65 um pfets in the SUM and COUT inverters.
   * - ``fa_tg_bn.sp``
     - 26
     - ``fa_tg_wide`` with ``bn`` in place of ``an`` as the carry source,
       ``coutn = xr ? cn : bn``, which is equal because ``an`` and ``bn``
       are equal whenever ``xr`` is low. It was added for the drawing
       (section 6.5): ``an`` then feeds one gate only.
   * - ``fa_tg_pair.sp``
     - 28
     - ``fa_tg`` with ``xnr`` made as ``tg_pair`` makes it, ``xnr = A ?
       bb : bn`` from two GDI cells gated by A and ``an``, in place of the
       inverter on ``xr``, so that ``xr`` and ``xnr`` switch together.
   * - ``fa_tg_pair_bn.sp``
     - 28
     - ``fa_tg_pair`` with ``bn`` in place of ``an`` as the carry source.
   * - ``fa_tg_bbn.sp``
     - 28
     - ``fa_tg`` with the carry source taken from a third inverter on the
       B path (``bbn``, the inverse of ``bb``), so that it moves no
       earlier than ``xr``.
   * - ``kit_fa.sp``
     - 28
     - The kit's fa_1 schematic from the kit's SPICE file.

In ``fa_gdi_single`` each node takes one of its levels through the wrong
device, a high through an nfet or a low through a pfet, with the body on
its rail. The other stages pass every level through a pfet and an nfet
together.

6.2 Method
----------

The method is that of section 2, with three inputs: one transient drives
every ordered pair of the eight input vectors (57 holds of 10 ns) with the
kit's index-2 load on SUM and COUT, at the same 15 conditions. Energy and
static current count the A, B and CIN sources as well as VPWR. The stated
nodes are ``xr``, ``xnr``, ``sumn`` and ``coutn``, and the table gives the
lowest high and the highest low of ``sumn`` and ``coutn`` over the three
ss temperatures.

A further figure judges what an output does after an edge that does not
switch it. For each input and output, the last time at which the output
crosses half the supply after any single-input edge of that input, in any
side state and whether the output must switch or hold, is divided by the
largest delay from that input to that output over the edges that switch
it. A ratio over 1 is an output still moving after the latest arc that a
timing view can describe, such as a pulse to the rail on an output that
must hold. The levels table gives the largest ratio over the 15
conditions, with its input, output and condition.

The kit's fa_1 is 16 sites wide by its LEF. The other widths are counted
from the decks, not drawn. A column is one pfet and one nfet on one gate,
and the width is 0.52 um plus 0.42 um per column, 0.52 um per break and
0.06 um per slot between columns of unequal width, rounded up to whole
0.46 um sites. The breaks are the fewest that the diffusion allows. In
each row the nets are vertices and the devices edges, a strip of
diffusion is an Euler trail, so a connected part with k nets of odd
degree needs at least k/2 strips (one if k is 0), and the row with more
strips sets the breaks. Columns of equal width are taken as placed
together, so each further column width adds one width step of 0.06 um.
The counts are given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Columns
     - Breaks
     - Width steps
     - Width (um)
     - Width (sites)
   * - fa_gdi_single
     - 11
     - 3
     - 0
     - 6.70
     - 15
   * - fa_tg
     - 13
     - 1
     - 0
     - 6.50
     - 15
   * - fa_tg_xgate
     - 14
     - 1
     - 0
     - 6.92
     - 16
   * - fa_tg_wide
     - 13
     - 1
     - 1
     - 6.56
     - 15
   * - fa_tg_out
     - 13
     - 1
     - 1
     - 6.56
     - 15
   * - fa_tg_bn
     - 13
     - 2
     - 1
     - 7.08
     - 16
   * - fa_tg_pair
     - 14
     - 2
     - 0
     - 7.44
     - 17
   * - fa_tg_pair_bn
     - 14
     - 2
     - 0
     - 7.44
     - 17
   * - fa_tg_bbn
     - 14
     - 1
     - 0
     - 6.92
     - 16

In ``fa_tg`` the nets of odd degree are VPWR or VGND, SUM, COUT and ``xr``
in each row, so each row needs two strips and the cell one break. The
count is a lower bound: it gives ``tg_single`` one break and 10 sites,
where boxa_xnx2_1 is drawn with one break and a jog in 12 sites for the
reasons given in section 5 (it was first drawn with three breaks in 12
sites).

The tables of this section were made by
``python -m boxa.study --study fa --workers 2`` at commit 2a59327, 150
runs on 2 workers of an 8-core machine in 2113 s, and by
``python -m boxa.study --study fa --table`` at the same commit. The rows
of the candidates that the earlier run at commit ea872d9 had are the same
as in that run, but for the new column. ``make study`` runs both with one
worker per core. The extracted part of this study was not run for
boxa_fa_1 (section 6.5).

6.3 Results
-----------

The table below gives the failing conditions, size and delay of each
stage, as the table of section 3 does, and the levels of ``sumn`` and
``coutn`` at ss.

.. list-table::
   :header-rows: 1

   * - Stage
     - Transistors
     - Width (sites)
     - Fails at
     - tt 25 C
     - ss 100 C
     - Worst delay
     - sumn at ss, high / low
     - coutn at ss, high / low
   * - kit fa_1
     - 28
     - 16, kit LEF
     - none
     - 359 ps, 19.0 fJ
     - 605 ps
     - 689 ps at ss -40 C
     - n/a
     - n/a
   * - fa_gdi_single
     - 22
     - 15, counted
     - tt -40 C, tt 25 C, ss -40 C, ss 25 C, ss 100 C, ff -40 C, sf -40 C, sf 25 C, sf 100 C
     - 354 ps, 31.4 fJ
     - 1078 ps
     - 2512 ps at fs -40 C
     - 0.803 V at -40 C / 0.965 V at -40 C
     - 0.803 V at -40 C / 0.964 V at -40 C
   * - fa_tg
     - 26
     - 15, counted
     - none
     - 322 ps, 22.5 fJ
     - 579 ps
     - 695 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_xgate
     - 28
     - 16, counted
     - none
     - 321 ps, 23.9 fJ
     - 553 ps
     - 638 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_wide
     - 26
     - 15, counted
     - none
     - 270 ps, 22.8 fJ
     - 454 ps
     - 544 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_out
     - 26
     - 15, counted
     - none
     - 333 ps, 23.5 fJ
     - 606 ps
     - 719 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_bn
     - 26
     - 16, counted
     - none
     - 277 ps, 22.8 fJ
     - 463 ps
     - 586 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_pair
     - 28
     - 17, counted
     - sf -40 C
     - 301 ps, 21.8 fJ
     - 547 ps
     - 633 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_pair_bn
     - 28
     - 17, counted
     - none
     - 324 ps, 21.7 fJ
     - 572 ps
     - 689 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
   * - fa_tg_bbn
     - 28
     - 16, counted
     - none
     - 344 ps, 22.9 fJ
     - 627 ps
     - 749 ps at ss -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C
     - 1.600 V at -40 C / 0.000 V at -40 C

The levels, static current and settling of each stage are given below,
each as the worst over the 15 conditions.

.. list-table::
   :header-rows: 1

   * - Stage
     - High below supply
     - Highest low
     - Static tt 25 C / ss 100 C
     - Static, worst
     - Latest settle
     - Last crossing over latest arc
   * - kit fa_1
     - n/a
     - n/a
     - 6.146 / 7.541 nA
     - 9.006 nA at fs 100 C
     - 0.79 ns at ss -40 C
     - 1.00, CIN to SUM, tt -40 C
   * - fa_gdi_single
     - 0.833 V at fs -40 C
     - 1.016 V at sf -40 C
     - 3537.842 / 956.207 nA
     - 8825.898 nA at ff -40 C
     - 10.00 ns at tt -40 C
     - 1.00, CIN to SUM, tt -40 C
   * - fa_tg
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.055 / 0.037 nA
     - 0.627 nA at fs 100 C
     - 0.79 ns at ss -40 C
     - 1.17, A to COUT, fs -40 C
   * - fa_tg_xgate
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.057 / 0.038 nA
     - 0.709 nA at fs 100 C
     - 0.75 ns at ss -40 C
     - 1.28, A to COUT, fs 100 C
   * - fa_tg_wide
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.053 / 0.037 nA
     - 0.763 nA at ff 100 C
     - 0.66 ns at ss -40 C
     - 1.12, A to COUT, fs -40 C
   * - fa_tg_out
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.054 / 0.037 nA
     - 0.670 nA at fs 100 C
     - 0.81 ns at ss -40 C
     - 1.16, A to COUT, fs -40 C
   * - fa_tg_bn
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.052 / 0.036 nA
     - 0.784 nA at ff 100 C
     - 0.68 ns at ss -40 C
     - 1.12, B to COUT, fs 25 C
   * - fa_tg_pair
     - 1.640 V at sf -40 C
     - 1.379 V at sf -40 C
     - 0.060 / 0.042 nA
     - 46762.478 nA at sf -40 C
     - 10.00 ns at sf -40 C
     - 1.00, CIN to SUM, tt -40 C
   * - fa_tg_pair_bn
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.058 / 0.041 nA
     - 0.713 nA at fs 100 C
     - 0.78 ns at ss -40 C
     - 1.00, CIN to SUM, tt -40 C
   * - fa_tg_bbn
     - 0.000 V at tt -40 C
     - 0.000 V at tt -40 C
     - 0.057 / 0.038 nA
     - 0.709 nA at fs 100 C
     - 0.84 ns at ss -40 C
     - 1.10, B to COUT, ss -40 C

``fa_gdi_single`` fails at nine of the 15 conditions. At ss its ``sumn``
and ``coutn`` highs fall to 0.803 V and its lows rise to 0.965 V, so a
high is no longer above a low, and its static current is 92 nA to
8.8 uA at every condition. Where it does not fail, its worst delay reaches 2.5 ns at
fs -40 C.

Every stage with two GDI cells per node but ``fa_tg_pair`` works at every
condition, with ``sumn`` and ``coutn`` at the rails and at most 0.78 nA of
static current. ``fa_tg`` is 10% faster than the kit's fa_1 at tt 25 C,
about as slow at its worst (695 ps against 689 ps, both at ss -40 C), and
takes 18% more energy. ``fa_tg_xgate`` has the delay of ``fa_tg`` at tt
25 C, 4% less at ss 100 C and 8% less at its worst, for 6% more energy.
``fa_tg_wide`` cuts the delay of ``fa_tg`` by 16% at tt 25 C and by 22%
at ss 100 C and at its worst, for 2% more energy. ``fa_tg_out`` is 4% to
5% slower than ``fa_tg`` and takes 4% more energy. Its worst arcs end on
a falling SUM or COUT, which the wider pfet does not drive, and the
wider gate loads ``sumn`` and ``coutn``.

Every stage that makes ``xnr`` by an inverter on ``xr`` leaves an output
moving after its latest arc: COUT crosses half the supply up to 1.28
times the latest A to COUT delay after an edge of A (``fa_tg`` 1.17,
``fa_tg_wide`` 1.12), or after an edge of B where ``bn`` is the carry
source (``fa_tg_bn`` 1.12). The carry pair passes its low-side source while
``xr`` is low, through a pfet gated by ``xr`` and an nfet gated by ``xnr``.
When the edge that moves ``xr`` moves that source one inverter earlier,
the nfet stays on for the inverter delay of ``xnr`` and passes the early
edge, so COUT pulses to the rail where it must hold (A rising with B and
CIN low). ``fa_tg_bbn`` takes its source from a third B inverter, so the
source moves later, but the race is close and COUT still crosses half the
supply at 1.10 times the latest B to COUT arc at ss -40 C.

``fa_tg_pair`` and ``fa_tg_pair_bn`` switch ``xnr`` from A and ``an``
through its own GDI cells, so ``xr`` and ``xnr`` move together and the
nfet lets go of the source as soon as A moves: no output of either
crosses half the supply after its latest arc at any condition. But
``fa_tg_pair``, which keeps ``an`` as the carry source, fails at sf
-40 C. There the carry pair joins ``an`` to ``cn`` while ``xr`` and
``xnr`` are both high, ``an`` is pulled down against its inverter far
enough to turn on the GDI pfets on ``an``, both ``xr`` and ``xnr`` stay
high, and the loop holds. After the step from A B CIN = 110 to 001,
``an`` sits at 0.25 V, ``xr`` and ``xnr`` at 1.38 V and 1.57 V, COUT is
wrong, and 47 uA flow (the same deck rerun with ``an`` saved). With
``bn`` as the carry source the loop is broken, because ``bn`` drives no
gate of the GDI stage, and ``fa_tg_pair_bn`` works at every condition.
Its delay is that of ``fa_tg`` (324 ps against 322 ps at tt 25 C, 572 ps
against 579 ps at ss 100 C, 689 ps against 695 ps at its worst) for 4%
less energy, and it counts 17 sites against 15.

6.4 Choice
----------

The second stage chosen is ``fa_tg_pair_bn``, on the first stage of
``tg_pair``:

- It keeps ``sumn`` and ``coutn`` at the rails at every condition,
  where ``fa_gdi_single`` degrades them at every condition and fails at
  nine.
- It is the only candidate with two GDI cells per node whose outputs
  settle within the latest arc from every input at every condition, so
  a timing view that bounds each output's last change can be written for
  it. The stages with an ``xnr`` inverter pulse on COUT, and
  ``fa_tg_pair`` latches at sf -40 C.
- It costs two transistors and two counted sites more than ``fa_tg``,
  for the same delay and 4% less energy.
- The 0.80 um pfets of ``fa_tg_wide`` and the 0.65 um output pfets of
  ``fa_tg_out`` are not taken, for the reasons of the drawing
  (section 6.5).

The drawn boxa_fa_1 is still ``fa_tg``, because no wiring of
``fa_tg_pair_bn`` has been found in the stick format (section 6.6), so its
COUT pulse stays and is listed in ``signoff/pending``.

6.5 Drawing
-----------

boxa_fa_1 is drawn in 21 sites, five more than the kit's fa_1 and eight more
than the aim. The width is listed in ``signoff/pending``.

**Placement.** The cell is placed in ``cells/boxa_fa_1/boxa_fa_1.place``:
the SUM inverter, the ``xnr`` inverter and the sum pair, one diffusion
break, then the CIN inverter, the carry pair, the A inverter, the B
buffer, the ``xr`` pair, the B inverter and the COUT inverter. Each GDI
pair stands as boxa_xnx2_1 draws its pair: the same nets in both rows and
the gates crossed by a Z jog through the output slot, at 0.84 um. CIN
jogs through ``sumn``, ``xr`` through ``coutn`` and ``an`` through
``xr``; the other gate of each pair is contacted on both of its columns.
With every pair drawn this way the two diffusion rows hold the same nets,
so the nets of odd degree (VPWR, ``xr``, SUM and COUT) ask for one break
only. The li1 and met1 rows are filled by ``tools/route.py`` with
``--shrink 0``, which keeps the first wiring it finds; rerouting the
placement gives the committed stick.

**Slot widths.** A jog pair carries gate contacts on the top and bottom
tracks of both its columns (the upper contacts hug the 0.42 um pfets at
1.745 um, the lower one the nfet at 0.93 um). Two rules of the stick
format then widen the slots beside it (the Boxa stick format, section 4):

- a gate contact on the neighbouring column sits on another track or on
  the same one, so the slot between them is at least 0.48 um;
- where the source slot beside a pair joins its p and n contacts by li1,
  the vertical li1 passes the pair's contact pads, which needs 0.84 um.

The drawn cell has 0.84 um at four source slots (``cn`` and ``an`` of the
carry pair, ``bb`` and ``bn`` of the ``xr`` pair) and 0.48 um at three of
the four other slots between gate columns; the VPWR slot between the A
inverter and the B buffer stays at 0.42 um. Two narrower placements of the
same order are kept in ``cells/boxa_fa_1/narrower`` and are run by ``make
route-study``:

.. list-table::
   :header-rows: 1

   * - Placement
     - Slots outside the jogs
     - Sites
     - tools/route.py
   * - ``order_17_sites.place``
     - all 0.42 um
     - 17
     - exit 2, no wiring exists
   * - ``order_18_sites.place``
     - all 0.48 um
     - 18
     - exit 2, no wiring exists

Under 0.48 um a gate contact on the column beside a jog pair, on the
middle track, comes closer than 0.21 um in poly to the pair's pads on the
top and bottom tracks (0.20 um at a pitch of 0.47 um, as the converter's
spacing check gave it during the search), and a contact in the slot
beyond asks the next column to carry the same net or that slot to be
widened as well. The table's runs were made with
``python tools/route.py boxa_fa_1 PLACEMENT --out STICK --complete
--shrink 0`` at commit 11e7da2, with the default 2000 rounds; ``make
route-study`` allows 20000, and was not run for this table.

**Lower bound.** Thirteen gate columns with one break need 0.52 um plus
13 columns at 0.42 um plus the 0.52 um break, 6.50 um or 15 sites (the
count of section 6.2), and the three jogs add 0.42 um each, 7.76 um or 17
sites, before any slot beside a pair is widened. 13 sites hold 13 columns
only with no break, which the nets of odd degree forbid. Only the drawn
order and its variants above were routed with the converter's present
rules; other orders, split gates in place of jogs, and 0.80 um pfets were
not searched in the format of this drawing.

**Sizes.** Every device of the drawn cell is 0.42 um wide, the stage
``fa_tg`` of sections 6.1 to 6.4, and not ``fa_tg_wide``: a 0.80 um pfet
keeps gate contacts off the top track (the contact must stay 0.235 um from
the p diffusion), and the search was run with minimum devices only. The
schematic of the cell table and ``schematic.py`` follow the drawing.

**Sign-off.** In the signoff run of commit 21c058d
(``signoff run signoff/boxa.toml``) boxa_fa_1 passes drc, abutment, lvs,
pex, lef, original and logic at tt, ss, sf and fs, and the rows truth,
settle, skew, skew_settle, static_tt, static_ss and its sixteen swing
rows, all on the extracted netlist. It fails area_fa_1 (32.1 um2 at the
bounding box against 24.768 um2). The liberty and arcs items of both
cells waited then for the characteriser, and they pass in the CI run of
commit 070372c, which added it. Its latest settle
is 1.93 ns at ss -40 C and its static current 0.055 nA at tt 25 C and
0.052 nA at ss 100 C; every stated node reaches 1.8 V at tt and 1.6 V at
ss and stays under 0.3 uV when low. The planted fault fa_xnor_cut is
caught by logic:boxa_fa_1.

The extracted study of this section at 15 conditions, as section 5 gives
it for boxa_xnx2_1, was not run for boxa_fa_1. The comparison with the
kit's fa_1 on both extracted netlists is in ``reports/kit_comparison.md``
(``make report`` at commit 21c058d): at tt the worst delay over every
single-input edge is 720 ps against 590 ps, 1.22 times fa_1's, and the
energy per input edge 45.5 fJ against 27.6 fJ, 1.64 times; at ss 1377 ps
against 1026 ps and 36.2 fJ against 22.0 fJ. On the schematics the same
stage was 10% faster than fa_1 at tt 25 C and took 18% more energy
(section 6.3); the drawn cell carries 17.7 fF of extracted wiring on its
internal nodes (signoff's wiring figure for boxa_fa_1 in the run of
21c058d), and both aims stay in ``signoff/pending``.

6.6 Redrawing on fa_tg_pair_bn
------------------------------

``fa_tg_pair_bn`` has 14 gate columns and four GDI pairs where ``fa_tg``
has 13 and three. With its pairs drawn as jog pairs, the nets of odd
degree in each row are ``an``, ``bb``, ``xr``, ``xnr``, SUM and COUT, so it
needs two diffusion breaks where ``fa_tg`` needs one. Drawn as ``fa_tg`` is, with every pair a jog
pair, each slot of a pair holds one net in both rows, and where the wiring
joins the two contacts by li1 through the slot it cuts all three li1
tracks, so that only the five met1 rows pass. The committed 26-transistor
stick already fills all eight wiring rows at 9 of its 27 positions and
seven at 8 more, as counted from its li and m1 rows.

The placements in ``cells/boxa_fa_1/pair_bn`` hold four orders with three
breaks, each of the pairs drawn as in section 6.5. The table below gives
what ``python tools/route.py boxa_fa_1 PLACEMENT --out STICK --shrink 0``
gave for each at commit d285337, four runs at a time on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Placement
     - Order
     - tools/route.py
   * - ``order_a.place``
     - the xnr pair apart from the xr and carry pairs
     - exit 2, no wiring exists (86 s)
   * - ``order_b.place``
     - the B buffer beside the xnr pair
     - exit 2, no wiring exists (91 s)
   * - ``order_c.place``
     - the xr pair apart from the xnr and carry pairs
     - exit 2, no wiring exists (88 s)
   * - ``order_d.place``
     - ``order_a`` with the sum pair jogging ``cn``
     - exit 2, no wiring exists (99 s)

Other orders, and placements that cross the GDI sources between the rows
in place of the gates, were tried only in one-off runs that are not kept,
so no result of theirs is claimed. A redraw needs more wiring rows across
the pairs than the stick format holds, or an order that this search has
not reached, and it is listed in ``signoff/pending``.

