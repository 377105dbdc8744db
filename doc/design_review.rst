..
   ----------------------------------------------------------------------------
   design_review.rst: review findings on the plan and their cover
   ----------------------------------------------------------------------------

==================
Boxa Design Review
==================

The tables below track the 31 findings of the design review of the Boxa
plan, with the numbers they carry there. Each entry gives the failing
case, the fix made and the test or run that covers it as the project now
stands. Where nothing covers an entry yet, it is marked open and the issue
that will cover it is named.

1. Design Review Findings
=========================

The ten findings of the first review of the plan are listed below (the
design review, findings 1 to 10).

.. list-table::
   :header-rows: 1
   :widths: 4 13 27 8 24 24

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Characterisation overruns CI
     - Sweeping every side state of every arc over a 7 x 7 grid at tt and
       ss takes 3,724 transients for release 0.1 and 39,200 for release
       0.2. Release 0.2 alone would need about 72 minutes on 2 cores,
       against a CI limit of 60 minutes.
     - High
     - One ngspice session per cell and corner, with loads and transitions
       changed by ``alter`` and both edges in one transient. The work is
       budgeted by count, and drive-1 cells drop to a 5 x 5 grid if
       release 0.3 does not fit (the architecture, section 5).
     - ``boxa/characterise.py`` runs one ngspice session per cell and
       corner through a pipe, changing loads and ramps with ``alter``,
       with both input edges in one transient. It prints its transient
       count and seconds per transient on every run, and the README's flow
       table gives them with the projection for release 0.3. Every side
       state is swept as a timing group of its own, 26 sweeps a corner for
       the two drawn cells against the release 0.1 budget of 38; a 5-input
       cell swept that way would overrun again, so the states whose tables
       agree must share a group there.
   * - 2
     - Planted faults never reach what signoff reads
     - The fault patches edit the stick and the schematic, but with no
       build step the copy keeps its old GDS and CDL and every item
       passes. A full ``make`` instead re-characterises the broken cell
       and stops, which counts as a crash and not a catch.
     - High
     - The build of each fault entry remakes only the patched cell's GDS
       and CDL (the architecture, section 8).
     - signoff's faults check with the fa_xnor_cut entry, whose build is
       ``make views CELL=boxa_fa_1`` and remakes only that cell's GDS and
       CDL; in the signoff run of commit 21c058d the fault was caught by
       logic:boxa_fa_1. The other two entries come with boxa_mux2_1
       (issue 17).
   * - 3
     - Stick format cannot express met1
     - The li1 band between the diffusion rows holds three tracks, gate
       pads block some of them, and GDI sources put contacts in most
       diffusion slots. The kit's own fa_1 needs three met1 straps, but
       the stick grammar had no met1 at all.
     - High
     - The stick grammar has met1 rows with mcon marks. Straps stay
       between y = 0.38 um and 2.34 um and are written to the LEF as
       obstructions (the architecture, sections 3 and 4.1).
     - The met1 strap case in ``tests/test_stick.py``. signoff's drc, lvs
       and lef items on boxa_xnx2_1, whose layout uses met1 straps on all five met1 rows,
       in the CI signoff run, and the same items on boxa_fa_1, whose
       layout uses met1 on all five met1 rows.
   * - 4
     - LEF pin order differs from the schematic
     - A LEF written without VPB and VNB lists fewer pins than the
       ``.subckt`` line, so signoff's lvs port_order item fails, as was
       shown with the kit's fa_1. Nothing tied the Hdl21 port order to
       the LEF.
     - High
     - The LEF writer takes its pin order from cell.toml and writes VPB
       and VNB as the kit does. The schematic, CDL, LEF and decks share
       that one order (the architecture, sections 3 and 4.2).
     - signoff's lvs port_order item on boxa_xnx2_1 in every signoff
       run.
   * - 5
     - nfet_01v8 at 0.36 um has no model
     - The kit's nfet_01v8 has no model bin below W = 0.42 um at
       L = 0.15 um, so ngspice finds no valid model at 0.36 um or 0.39 um.
       A cell drawn that narrow would pass LVS and fail every simulation.
     - Medium
     - Every nfet is at least 0.42 um wide, and the reason is recorded
       (the architecture, section 2.1, rule 4).
     - The converter rejects a width under 0.42 um
       (``tests/test_stick.py``). signoff's logic item at tt and ss on
       boxa_xnx2_1 in the CI signoff run.
   * - 6
     - Static current at DC hides an unrestored node
     - At DC a degraded node creeps toward the rail and its current falls.
       An nfet passing a high into an inverter draws 292 nA at ss 6 ns
       after the edge but 1.8 nA at DC, which is under the 50 nA bound
       first planned.
     - Medium
     - The current is sampled in a transient at the end of a 10 ns hold
       for each vector. It is bounded at 1 nA at tt and at twice the kit
       counterpart's worst-state leakage at ss (the architecture,
       section 7).
     - The static rows in every signoff run, taken from the truth bench
       (``python -m boxa truth``), and ``tests/test_truth_sim.py``, which
       compares its static current at tt with a direct ngspice run.
   * - 7
     - Area bound as a locked goal
     - A goal cannot be granted out_of_reach, so one diffusion break too
       many in boxa_fa_1 would hold every release. The requirements allow
       a cell that misses its area to stand and be listed in its
       datasheet.
     - Medium
     - Each area bound is a locked specification row, which the lock can
       grant out_of_reach after three recorded attempts (the
       architecture, section 8).
     - The area rows are locked ``[[spec]]`` rows in
       ``signoff/boxa.limits.toml`` and are judged in every signoff run.
   * - 8
     - Pass-transistor-only adder against restoring outputs
     - Without an output stage, the output delay of boxa_fapt_1 depends on
       the driver upstream. Neither the characteriser's ideal ramp nor
       signoff's re-simulation would show this.
     - Medium
     - The logic core stays pass-transistor only, the outputs are
       restored as in every other cell, and the transistor count is given
       as core plus output stage (the architecture, section 2.1, rule 2).
     - Open, release 0.3 cell boxa_fapt_1, which is listed in
       ``signoff/pending``.
   * - 9
     - Restorer repairs a driver-side cut
     - With a full cross-coupled pair, a cut between the XNOR node and its
       GDI driver leaves the pair driving XNOR from XOR. The adder still
       works and the fault is not caught.
     - Medium
     - The cut is placed on the load side of the restorer (the
       architecture, sections 2.2 and 8).
     - The fa_xnor_cut fault entry in ``signoff/boxa.toml``: the cut
       takes the carry pair's gates off ``xnr``, on the load side of the
       ``xnr`` inverter, which is this cell's restorer, and signoff's
       faults check finds it caught by logic:boxa_fa_1 (signoff run of
       commit 21c058d).
   * - 10
     - Pending rows for later cells
     - Release 0.1 still lists boxa_cmp42_1 and the later cells, and no
       release is cut while the list holds a row. No release could then be
       cut before every cell of the plan is built.
     - High as stated
     - None, because both rules are requirements of the project. Releases
       0.1 to 0.3 are milestones reached when their rows are gone, and
       the first release tag is cut when the list is empty (the
       architecture, section 8).
     - ``signoff/pending`` lists every cell, bench, fault and block not
       built yet, and CI prints it.

2. Later Findings
=================

Findings 11 to 14 came from a second review of the plan by reading alone,
15 and 16 from measuring the first boxa_xnx2_1, and 17 to 21 from a review
of the plan as revised after it. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 27 8 24 24

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A side pin's driver sits in series with another pin's arc
     - A GDI source on pin B puts the driver of B in series with the arc
       from A, which timing analysis never sees.
     - High
     - Every GDI source is an internal node driven from the rails, or a
       bench bounds the added delay (the architecture, section 2.1,
       rule 7).
     - boxa_xnx2_1 takes its GDI sources from the B inverter and buffer
       (bn, bb), so A and B drive gates only, as
       ``cells/boxa_xnx2_1/schematic.py`` shows. For later cells the rule
       is carried in ``signoff/pending``.
   * - 12
     - The static current misses current that enters through input pins
     - Current that a GDI source takes from an input pin held high and
       sinks to VGND leaves the supply current low.
     - High
     - static_na sums the current out of VPWR and out of every input held
       high; Liberty leakage does the same (the architecture, sections 2.1
       and 7).
     - The truth bench's static_na and ``tests/test_measure.py``, which
       checks that an input held high adds its current and one held low
       does not. The rows static_tt_fa_1 and static_ss_fa_1 bind it on
       boxa_fa_1, whose carry sources an and cn and sum sources xr and xnr
       are all internal nodes (signoff run of commit 21c058d). Liberty
       leakage counts the power from VPWR, from VPB and from every input
       held high in each input state, and signoff's arcs check found it
       within its bound for every state of both cells in the CI run of
       commit 070372c.
   * - 13
     - One visit per input vector can hide a degraded level
     - The level a degraded node holds depends on the vector before it,
       so a sequence that visits each vector once can miss the worst.
     - Medium
     - The truth bench drives every ordered pair of different vectors and
       drops the first (the architecture, section 7).
     - ``tests/test_stimulus.py`` (every ordered pair exactly once, for
       one to three inputs) and the truth rows in every signoff run.
   * - 14
     - Energy is missing from the kit comparison, and input-pin charge
       from Liberty energy
     - Charge that a GDI node takes from an input pin's driver is counted
       neither in VPWR's charge nor in the pin capacitance.
     - Medium
     - The comparison bench reports energy per input edge from VPWR and
       the input pins (the architecture, sections 5 and 7).
     - The comparison bench, its tests and ``reports/kit_comparison.md``,
       and ``tests/test_energy_sim.py``, which holds the energy measure on a
       kit inverter driving 100 fF to half of C V^2. Liberty energy is
       written from the supplies alone (finding 19).
   * - 15
     - The restorer fights the pass path
     - The first boxa_xnx2_1 failed to switch at tt -40 C, ss -40 C and
       sf 25 C, and was 745 ps slow against 153 ps for xor2_1 at tt.
     - High
     - Rule 6 of the architecture, section 2.1, a schematic study of the
       stage before drawing, and truth rows from -40 C to 100 C.
     - The stage study (``doc/gdi_stage.rst``) chose a stage with no
       restorer, on which boxa_xnx2_1 is redrawn. Its truth and settle rows
       at tt and ss from -40 C to 100 C and its skew rows at sf and fs
       pass in every signoff run.
   * - 16
     - The area rows used another measure than signoff
     - signoff takes the bounding box of everything drawn, so a cell
       narrower than its counterpart failed a row written in sites.
     - Medium
     - Each bound is the counterpart measured the same way,
       (0.46 N + 0.38) x 3.20 um for N sites (the architecture, section 2).
     - The locked area rows in every signoff run. area_xnx2_1 passed at
       18.88 um2 (12 sites) against 21.824 um2 in ``signoff run
       signoff/boxa.toml`` on a clean clone of commit 79dde8c, and the unit
       test that stood in for it was removed.
   * - 17
     - The truth rows missed the skew corners and measured no margin
     - The first cell failed at sf 25 C and a slow fight could still end
       inside a 10 ns hold.
     - High
     - sf and fs are locked corners, the skew rows run there, and
       settle_ns is bounded at half the hold (the architecture, sections 7
       and 8).
     - signoff's logic item at tt, ss, sf and fs, and the truth, settle,
       skew and skew_settle rows of boxa_xnx2_1, all passing in every
       signoff run.
   * - 18
     - The truth benches could outgrow the CI budget
     - A 993-hold bench run at eight conditions would cost up to 38
       core-minutes a landing.
     - High
     - Static rows share the truth runs, decks use a 100 ps maximum step,
       and every run prints its holds and seconds per hold (the
       architecture, section 7).
     - The truth deck's 100 ps step and its holds and seconds_per_hold
       figures in every signoff run, and the CI step minutes in the
       README's flow table.
   * - 19
     - Input-pin charge in internal power would fail signoff's energy
       check
     - Charge from an input pin counted in Liberty internal power exceeds
       what signoff's arcs check accepts for a cell as lean as the kit's.
     - High
     - Internal power is written from the supplies alone; input-pin charge
       goes into the comparison bench and the datasheet (the architecture,
       sections 2.1 and 5).
     - The comparison bench reports the input-pin energy apart, for
       boxa_xnx2_1 and boxa_fa_1 (``reports/kit_comparison.md``). The
       characteriser writes internal power from VPWR and VPB less leakage
       and, on a rising output, less the load's C V^2; a case in
       ``tests/test_characterise.py`` holds that sum to the energy worked
       out from a made-up waveform's currents, and
       signoff's arcs energy items passed for every output of both cells
       at tt and ss in the CI run of commit 070372c.
   * - 20
     - Static bounds read from the wrong kit states
     - Four ss bounds came from states that are not the worst, or were
       rounded up.
     - Medium
     - Every bound is at most twice the worst state, rounded down, and a
       locked bound is never raised (the architecture, section 7).
     - The locked static rows in every signoff run; static_ss_xnx2_1
       passed at 0.029 nA against 11 nA in ``signoff run
       signoff/boxa.toml`` on a clean clone of commit 79dde8c.
   * - 21
     - An out_of_reach area row can never be released
     - A cell granted out_of_reach still holds its pending row, and no
       release is cut while the list holds a row.
     - Medium
     - None; the rule stands, so such a cell must be redrawn to fit (the
       architecture, section 8).
     - ``signoff/pending``, which CI prints.

3. Template Revision Findings
=============================

Findings 22 to 26 came from a review of the plan after its template was
revised to add the crossing constructs of the kit's own cells (poly jogs,
gate contacts at more heights, li1 over the devices). They are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 27 8 24 24

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A fully crossed gate pair does not fit between minimum devices
     - Between two 0.42 um devices the rows leave 1.41 um, while a jog with
       a contacted stub above and below it needs 1.435 um.
     - High
     - The jog carries one gate net to the other row of a neighbouring
       column, and a fully crossed pair takes one more pitch (the
       architecture, section 3).
     - The Z jog of the stick format's ``po`` rows, accepted at a slot
       pitch of 0.84 um and refused at 0.83 um in
       ``tests/test_stick_constructs.py``, with Magic's DRC of the construct
       cases in the same file. signoff's drc, lvs and abutment items on
       boxa_xnx2_1, whose crossed GDI pair is drawn with such a jog, in
       ``signoff run signoff/boxa.toml`` on a clean clone of commit
       0ade18d.
   * - 23
     - The slowest side state differs between rising and falling outputs
     - Sweeping one side state per arc leaves a table of the kit's fa_1
       17% fast for one output edge.
     - High
     - The slowest state is chosen per output edge and per probe point,
       and every state slowest anywhere is swept (the architecture,
       section 5).
     - Every side state of an arc is swept and written as a timing group
       of its own, with a ``when`` that names that state alone, so each
       entry is its state's own figure for each edge
       (``tests/test_characterise.py``). ``tests/test_char_states_sim.py``
       holds every delay and transition entry of boxa_fa_1 at tt against
       every state at the grid's corners and middle.
   * - 24
     - A missed area bound holds back every release
     - A 26-transistor cell at the density of the kit's fah_1 takes 22
       sites against the bound of 16.
     - High
     - None; the rule stands, and the cell is listed while it is redrawn
       (the architecture, section 11).
     - The locked area rows in every signoff run and ``signoff/pending``,
       which CI prints. boxa_fa_1 is drawn in 21 sites and its area_fa_1
       row stands in ``signoff/pending`` (signoff run of commit 21c058d).
   * - 25
     - The ss static bound is far above the counterpart's own leakage
     - The kit's fa_1 schematic draws 16 pA at ss against 7.42 nA in the
       kit's Liberty, so the 14 nA row admits a few nA of fight.
     - Low
     - None; the 1 nA row at tt and the swing rows are the fine checks (the
       architecture, section 7).
     - The static_tt and swing rows of boxa_xnx2_1 in every signoff run.
   * - 26
     - A cited search cannot be run again
     - The search that found no routing of boxa_fa_1 was not kept.
     - Low
     - A search that decides an order or a wiring is kept under tools/ with
       its solver pinned (the architecture, section 4.1).
     - ``tools/route.py`` with python-sat pinned in the ``route`` extra of
       pyproject.toml, its tests in ``tests/test_route.py`` (one grid it
       must route, one it must refuse), and the wiring of
       ``cells/boxa_xnx2_1/boxa_xnx2_1.stick``, which it writes from
       ``boxa_xnx2_1.place``. The stick of boxa_fa_1 is written the same
       way from ``boxa_fa_1.place`` (``--shrink 0``), and section 6.5 of
       the GDI stage study cites only the placements kept in
       ``cells/boxa_fa_1`` and ``make route-study``, no longer the one-off
       search.

4. Pin Access Findings
======================

The cells as first drawn passed every check of their own, but 8 of their
9 signal pins had no access point in OpenROAD's pin access, so a block of
them stopped in the router. The findings of the review of the plan's pin
access rule are listed below (the design review, findings 27 to 31).

.. list-table::
   :header-rows: 1
   :widths: 4 13 27 8 24 24

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - No pin on the template's li1 tracks meets an on-track rule
     - The li1 tracks at 0.93, 1.34 and 1.745 um miss the met1 tracks by
       0.08 um or more, so an on-track count finds no access point on any
       Boxa pin.
     - High
     - OpenROAD's own pin access is the rule, run on every drawn cell in
       R0 and MX (the architecture, section 3).
     - ``python -m boxa.pin_access`` (``make pin-access``), which places
       each drawn cell in R0 and MX in a one-row design from the platform's
       technology LEF, make_tracks.tcl and the cell's LEF, and
       ``tests/test_pin_access.py`` (the kit's ha_1 passes, a copy of it
       with another net's met1 over pin A fails naming A, a missing or
       garbled platform file fails). ``make check`` runs it on both drawn
       cells after the rebuild.
   * - 28
     - An on-track count is not the router's rule in either direction
     - The kit's inv_1 has no on-track point yet routes, and a pad 0.155 um
       from other nets' met1 on both sides passes the count though no
       0.42 um stub can leave it.
     - High
     - The wiring search keeps, on every pin's li1, a landing for the
       router's via (mcon and met1 pad read from the technology LEF) with
       no other net's met1 within 0.14 um and room for a stub of three
       least widths.
     - ``tools/route.py`` with its landing tests in ``tests/test_route.py``
       (a pad 0.14 um from another net's met1 is taken, one at 0.13 um is
       refused, a pin with no landing fails, a missing technology LEF and a
       garbled tracks file fail). boxa_xnx2_1 and boxa_fa_1 are wired again
       under it and pass pin access in R0 and MX.
   * - 29
     - Straps centred on li1 tracks close two router tracks each
     - The first boxa_fa_1 closed all six met1 tracks between the rails
       over 91% to 98% of its width.
     - Medium
     - Straps centred on met1 tracks, two tracks free across each cell, and
       the blocked length of each track reported beside the kit's.
     - Open. The blocked length of each track is reported
       (``boxa/metal_use.py``, ``reports/kit_comparison.md``), but the
       converter does not yet draw straps on the met1 tracks. Under that
       rule boxa_xnx2_1 routed only in 15 sites, one over its bound, and
       no order of boxa_fa_1 tried routed (``signoff/pending``).
   * - 30
     - A port with li1 and met1 lets the router drop a via beside the
       cell's own mcon
     - With no mcon in the LEF, the router can place its via 0.13 um from
       a strap's cut.
     - Medium
     - Every mcon cut is an obstruction on the mcon layer, and a signal
       pin's port holds every li1 and met1 shape of its net.
     - ``boxa/lef.py`` and ``tests/test_lef.py`` (a pin takes its net's
       met1 and it leaves OBS, another net's met1 stays in OBS, every cut
       is in OBS on mcon). This change alone gave CIN and COUT of
       boxa_fa_1 and X and XN of boxa_xnx2_1 their access points.
   * - 31
     - The evidence counted ten Boxa signal pins where there are nine
     - boxa_fa_1 has five signal pins and boxa_xnx2_1 four.
     - Low
     - The count is 8 of 9.
     - The pin access run, which names every pin of both cells.

5. Findings after the Review
============================

Faults found in the drawn cells after the review are listed below, with
the issue that records each.

.. list-table::
   :header-rows: 1
   :widths: 8 13 27 8 20 24

   * - Issue
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - COUT pulses after its latest arc
     - A rising, B = CIN = 0: COUT ends 1.13 times the latest arc.
     - High
     - ``fa_tg_pair_bn`` chosen, not yet drawn.
     - Settle rows, open (``signoff/pending``).
   * - 29
     - Transitions taken from the slowest-delay state only
     - A to COUT fall at (6,0): 60.1 ps, 273.8 ps with B&!CIN.
     - High
     - One timing group per side state, time points on fast edges.
     - ``tests/test_char_states_sim.py``, ``tests/test_char_step_sim.py``.
   * - 30
     - Internal power of an edge that switches both outputs
     - A tool adding X and XN counts such an edge twice.
     - Low
     - Stated in the README and both Liberty headers.
     - The Liberty header, rebuilt by signoff's rebuilt check.
