..
   ----------------------------------------------------------------------------
   design_review.rst: review findings on the plan and their cover
   ----------------------------------------------------------------------------

==================
Boxa Design Review
==================

The tables below track every finding of the design review of the Boxa
plan and every case of a second review of that plan. Each entry gives the
failing case, the fix made and the test or run that covers it as the
project now stands. Where nothing covers an entry yet, it is marked open
and the issue that will cover it is named.

1. Design Review Findings
=========================

The ten findings of the design review are listed below with the numbers
they carry there (the design review, findings 1 to 10).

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
       changed by ``alter`` and both edges in one transient. Side states
       are probed at two grid points and only the slowest is swept. The
       work is budgeted by count, and drive-1 cells drop to a 5 x 5 grid
       if release 0.3 does not fit (the architecture, section 5).
     - Open, issue 4 (characteriser).
   * - 2
     - Planted faults never reach what signoff reads
     - The fault patches edit the stick and the schematic, but with no
       build step the copy keeps its old GDS and CDL and every item
       passes. A full ``make`` instead re-characterises the broken cell
       and stops, which counts as a crash and not a catch.
     - High
     - The build of each fault entry remakes only the patched cell's GDS
       and CDL (the architecture, section 8).
     - Open, issue 3 (the fa_xnor_cut fault). The Makefile already has
       ``make views CELL=NAME``, which remakes only that cell's GDS and
       CDL.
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
       in the CI signoff run. The same items on boxa_fa_1 are open with
       issue 3.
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
     - ``tests/test_lef.py::test_committed_lef_pin_order_matches_cdl``,
       and signoff's lvs port_order item on boxa_xnx2_1.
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
     - Open, issue 3 (fa_xnor_cut).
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

2. Second Review Cases
======================

A second review read the plan and the specification and found the four
cases below. That review simulated nothing, so its cases rest on reading
alone.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 32 24

   * - No.
     - Title
     - Failing case
     - Handling
     - Covered by
   * - 1
     - Output inverter does not isolate the delay from a side pin's driver
     - When a GDI source sits on pin B, the driver of B is in series with
       the arc from A, so an output inverter alone does not make the
       A-to-X delay independent of it. The characterisation settings name
       no driver for side pins (the architecture, section 5).
     - boxa_xnx2_1 buffers B inside the cell with two inverters, which make
       bn and bb. Every GDI source is then an internal node, and each input
       pin drives gates only. For boxa_fa_1, boxa_ha_1, boxa_mux2_1 and
       later cells, every GDI source must be an internal node driven from
       the rails, or else the delay added in a weakest-driver bench must be
       bounded.
     - For boxa_xnx2_1, one schematic run at tt (A falling, B high)
       compared the A-to-X delay with B ideal and with B driven through
       5 kohm, and the two agreed within 0.1 ps. That deck is not kept in
       the repository, so the bench stays open. For later cells the rule
       is open and is carried in ``signoff/pending``.
   * - 2
     - Static current misses input pins
     - The static row bounds the supply current only. Current that enters
       through an input pin held high and leaves through VGND is not
       counted.
     - The inputs of boxa_xnx2_1 drive gates only, so no static current
       enters through them. The static bench must sum the currents out of
       VPWR and out of every input held high, and the Liberty leakage
       must do the same.
     - The truth bench's static_na adds the current of every input held
       high (``tests/test_measure.py``). Liberty leakage is open, issue 4.
   * - 3
     - One visit per input vector can hide a degraded level
     - The level a degraded node holds at the end of a hold depends on
       the vector before it. A sequence that visits each vector once tries
       one predecessor per vector and can miss the worst level.
     - The swing and static benches must drive every ordered pair of
       different input vectors in one transient. Each is sampled at the
       end of its hold, and the first vector is discarded.
     - The truth bench drives every ordered pair and drops the first
       vector (``tests/test_stimulus.py``), and its truth, swing and
       static rows are judged in every signoff run.
   * - 4
     - No energy in the kit comparison, and input charge left out of
       Liberty energy
     - The kit comparison gives area and delay but no energy. Liberty
       internal power counts supply charge only, so charge that a GDI
       source takes from an input pin is not counted.
     - boxa_xnx2_1 takes no charge from its input pins other than gate
       charge. Energy per transition is to be added to the kit comparison
       report, and internal power must count the energy drawn from static
       input pins.
     - Open, issue 4 (internal power) and the kit comparison report.
