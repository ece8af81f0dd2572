=============
Design review
=============

The first Icepole block, ``opamp``, is a 3.3 V PMOS-input folded-cascode
op-amp with a class-AB output stage and indirect compensation, built on the
SKY130 PDK and signed off by ``signoff run``. This document lists every case
that the review of the plan found to fail, with its severity, the change the
plan now carries and the testbench or test that will show the change holds.

Coverage today
==============

The first three steps of the order of work are built. The first contains the
three central cells (input pair, compensation capacitors and bias resistor),
which the sign-off command takes through DRC, LVS and extraction, and the
guard-ring check ``icepole.checks.guard``. The second contains the device
tables, and the third the passive tables, the hand relations, the stability
model and the worst-corner reporter (``doc/characterisation.md`` and
``doc/relations.md``). The sizer, the netlists, the benches and the views do
not exist yet, so no relation has been held against a simulated amplifier.
Most tests or runs below are therefore marked as not yet run, with the step
that will add them.

.. list-table:: Steps of the order of work
   :header-rows: 1
   :widths: 26 54 20

   * - Step
     - Contents
     - State
   * - Central cells
     - Input pair, compensation capacitors and bias resistor as signed-off
       cells, the guard-ring check, the project skeleton, CI and this table.
     - Built
   * - Characterisation
     - Device and passive tables from ngspice over the corners and
       temperatures, and the MIM parasitics from the PDK's layer
       capacitances.
     - Built
   * - Models
     - Hand relations with the worked example, the stability model and the
       worst-corner reporter with its fault.
     - Built
   * - Sizing
     - The sizer, from the specification to a sized ``opamp`` with
       predictions at the nine corners.
     - Not built
   * - Netlists and benches
     - Hdl21 and plain netlists, the benches and schematic-level
       verification.
     - Not built
   * - Layout and sign-off of the whole block
     - Layout of ``opamp``, extraction, sign-off over the corners and the
       fault patches.
     - Not built
   * - Views and crossing study
     - Symbol, LEF, Verilog-A model, datasheet and the crossing study.
     - Not built

Findings of the review
======================

The numbers in the failing cases come from small ngspice decks of single
devices, a simulated beta multiplier and linear loop models. No whole
amplifier has been simulated.

.. list-table:: Findings, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 1
     - With the output-leg cascodes near the input-device current (gmc close
       to gm1), the non-dominant pole pair near sqrt(gm2 gmc / (C1 CL)) is
       poorly damped. A loop model at ``tt`` showed 84 to 89 degrees of phase
       margin at the first crossing but only 0.4 to 5 dB of gain margin, and
       three 0 dB crossings at Cc/4. A larger gm2 did not help.
     - High
     - The gm of M6 and M10 together is at least 3 gm1 at every corner. The
       stability model of the sizer includes CL, C1 and the fold-node
       capacitance. The loop bench reports the phase margin at the worst
       0 dB crossing and the gain margin (``loop.gm_db``), which the
       ``gain_margin`` row of the project configuration holds to at least
       10 dB.
     - Loop bench at every corner with the ``gain_margin`` row. Hand model
       held against the loop bench at ``tt``.
     - The model half runs in ``tests/test_stability.py``: loops with three
       0 dB crossings and two -180 degree crossings, given with the worst
       crossing first and last, report the least phase and gain margin. The
       simulated half is not yet run and comes with netlists and benches,
       then with sign-off of the whole block.
   * - 2
     - The pole relation of the folded-cascode reference has no load term.
       At ``ff_hot`` it gave 187 MHz, where a model with the 5 pF load gave
       110 MHz and the loop gain peaked above 0 dB.
     - High
     - The relation is computed and printed beside the worked example of the
       reference, but never used for sizing. The sizer sizes from the
       three-node model of ``x2``, ``gn`` and ``out``, which includes CL.
     - Hand-relation test on the worked example. Three-node model held
       against the loop bench.
     - The relation and its loaded form are printed by ``icepole hand``
       beside the worked example (1.719 GHz and 656 MHz, against the
       document's 1.35 GHz), and ``tests/test_stability.py`` finds the
       model's pair with the 5 pF load between the two (943 MHz). The
       stability model now covers ``x2``, ``y2``, ``gp``, ``gn``, ``gp1`` and
       ``out``. The comparison with the loop bench is not yet run and comes
       with netlists and benches.
   * - 3
     - The plan sized only the input pair. With sinks of 30/2 and mirror
       devices of 38/2 the input noise reached 45 nV/rtHz against 25, and the
       offset sigma 2.55 mV against 1.5. A pair at gm/ID 18 still left about
       27 nV/rtHz and 1.76 mV.
     - High
     - The sizer sets the area and gm/ID of the sinks and the mirror from the
       flicker and mismatch tables (about 300 to 450 um2 each), keeps the gm
       of the sinks low against gm1 and budgets every term of noise and
       offset.
     - Noise bench at ``ss_hot`` and at every corner. Offset Monte Carlo of
       40 samples at every corner.
     - The relations with every term run in ``tests/test_hand.py``: the
       input noise and the offset sigma of pair, sinks and mirror each match
       a hand calculation written out in the test within 0.01 %, so a
       factor of 2 or a missing term fails. The simulated half is not yet
       run and comes with netlists and benches, then with sign-off of the
       whole block.
   * - 4
     - At L = 4 um and 640 um2 the input pair reaches a gm/ID of only 11 to
       12. A gm/ID of 18 would need W of about 1440 um (5.4 pF on the input),
       and at L = 6 um the common-mode margin at ``sf_cold`` is negative.
     - High
     - The rules of a gm/ID of 18 or more and an L of 4 um or more are
       dropped. The sizer picks L from the tables, subject to a common-mode
       margin of at least 50 mV at every corner, to C1 and to the area the
       offset row needs. The review suggests W/L = 640/1, which leaves about
       200 mV at ``sf_cold``. The drawn pair (W = 320 um and L = 2 um per
       device, the same area) is provisional until the sizer sets it.
     - Sizer report of the common-mode margin at the cold corners. Operating
       point of the supply bench.
     - Not yet run. The report comes with sizing, the operating point with
       netlists and benches.
   * - 5
     - A K = 4 beta multiplier with ``res_xhigh_po`` ran at 1.94 times its
       typical current at ``ff_hot`` with low resistance, and at 0.65 times
       at ``ss_cold``. The resistor barely changes with temperature in
       ngspice, so the rise comes from the loop itself. The plan assumed a
       factor of 1.8 on a typical ceiling of 330 uA, which gives about
       640 uA, and did not budget the class-AB replica error.
     - High
     - The typical total is about 250 uA, and the class-AB quiescent error is
       part of the budget. Both will be checked by simulating the bias cell
       and the supply bench at ``ff_hot``.
     - Supply bench at ``ff_hot``. Hand prediction of IREF held against
       ngspice within a factor of 1.15.
     - Not yet run. Comes with netlists and benches, then with sign-off of
       the whole block.
   * - 6
     - When a row was unmet, the sizer stopped and wrote nothing. No netlist
       or layout was built, and sign-off failed instead of staying open with
       pending rows.
     - High
     - The sizer always writes the sizing with its margins and marks every
       unmet row. It stops only for a specification that cannot be read or
       that contradicts itself (a min above a max).
     - Sizer test with a noise limit of 5 nV/rtHz, which must write the
       sizing with the row marked unmet. A garbled specification and one with
       a min above a max must fail.
     - Not yet run. Comes with sizing.
   * - 7
     - A slew step from 0.8 V to 1.8 V ends above the input common-mode
       ceiling at ``sf_cold`` (1.70 to 1.73 V). The tail is starved and the
       bench no longer measures slew.
     - Medium
     - The step runs from 0.8 V to 1.5 V. The sizer checks the top of the
       step against the common-mode ceiling.
     - Slew bench at ``sf_cold``.
     - Not yet run. Comes with netlists and benches.
   * - 8
     - Because SR / wun = Itail / gm1 = 2 / (gm/ID), a pair at gm/ID 18 and
       13 MHz cannot exceed 9.1 V/us on the slew stretch row.
     - Medium
     - No rule fixes the gm/ID of the pair. The sizer trades it against the
       slew stretch row and reports the trade.
     - Slew bench at ``ss_cold``.
     - Not yet run. Comes with netlists and benches.
   * - 9
     - The floating-source devices sit at a VSB of 1.1 to 1.3 V, beyond the
       planned table range of 1.0 V. An nfet driven fully on returns nan
       noise.
     - Medium
     - VSB is swept from 0 to 1.5 V, and noise points are taken in saturation
       only. The headroom checks include the sink under each translinear
       stack (0.22 V at ``sf_cold`` in a trial).
     - Table lookup at a VSB of 1.3 V. Headroom of the replica stacks at every
       corner.
     - The lookup runs in ``tests/test_characterise.py``: at a VSB of 1.3 V,
       between the grid values 1.2 and 1.5 V, ID/W and gm/ID of both kinds
       agree with a second simulation within 1.2 %. Noise points out of
       saturation fail the table build (``tests/test_convert.py``). The stack
       check comes with sizing.
   * - 10
     - Two faults can go uncaught. Halving Cc fails the ``phase_margin`` row
       only while the worst margin is under about 65 degrees, and doubling RB
       fails the ``unity_gain_frequency`` row only while the worst frequency
       is under about 20 MHz. The hand tolerances admitted designs outside
       both.
     - Medium
     - After the hand sizing, Cc and the output stage are trimmed by
       simulation at the worst corners toward 60 to 65 degrees and about 1.3
       times the unity-gain limit. A fault that is still not caught is listed
       in ``signoff/pending`` as a miss and is never forced.
     - Every fault patch in ``tests/faults/`` under ``signoff run``.
     - Not yet run. Comes with sign-off of the whole block.
   * - 11
     - At 5 s of model loading per ngspice run, sign-off and the fault runs
       were costed past 60 minutes on two cores.
     - Checked, not a fault for sign-off
     - No fix is needed for sign-off. Its decks include only the model files
       a corner needs, and a measured run took 0.19 s, with 360 offset runs
       in 13 s on 8 cores. The runs of the tool itself with
       ``sky130.lib.spice`` do cost about 5 s each, so the tool loops many
       analyses in one ngspice process per corner and the full verification
       stays out of CI.
     - Timed step log of ``.ci/run``.
     - In place with the central cells. ``.ci/run`` prints the time of each
       step. The tables take one ngspice process for each device, corner and
       temperature and two for mismatch, 32 in all, in 42 s on 8 workers and
       123 s on 2 (``doc/characterisation.md``).
   * - 12
     - The unity-gain frequency spans 0.77 to 1.55 times its typical value
       over the corners and is lowest at ``ss_hot``, not at ``ss_cold``.
     - Low
     - The sizer takes the worst corner from the tables, not from the text of
       the plan.
     - Loop bench at every corner.
     - Not yet run. Comes with netlists and benches, then with sign-off of
       the whole block.

The pole relation of finding 2 is equation (1b) in section III of
*Folded-cascode op-amp with class-AB output, indirect and Miller compensation
compared*, and its worked example is in section IV of the same document.

Cases from the second review
============================

A second review of the plan found two more cases. Both are now binding rows
of the project configuration (``signoff/opamp.toml``), which hold at every
corner.

.. list-table:: Second-review cases, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the configuration
     - Test or run
     - Status
   * - 1
     - The ``startup`` row judges the start-up time against the value the
       startup bench itself settles to. A beta multiplier that stays in its
       zero-current state at ``ss_cold`` (0.1 uA instead of about 4.6 uA)
       therefore passes.
     - High
     - The settled value is the reference current of the supply bench
       operating point at the same corner. The startup bench prints the
       simulated end time unless the ramped reference current comes within
       10 % of that value and stays there. ``startup.start_us`` must be at
       most 20 us. A second row, ``startup_current``, holds the reference
       current at the end of the ramp run to between 0.9 and 1.1 times the
       operating-point value (``startup.iref_ratio``).
     - Startup bench at every corner, with the ``startup`` and
       ``startup_current`` rows.
     - Not built yet. The rule is in the description of the ``startup`` row
       and the row is listed in ``signoff/pending``. Runs come with netlists
       and benches, then with sign-off of the whole block.
   * - 2
     - The local loop from ``out`` through Cc1, M6, ``gn`` and MON back to
       ``out`` is not cut by the probe at ``out``. It can oscillate while the
       loop bench sees a single crossing with a good phase margin and no
       gain-margin violation, and no binding row watches a transient.
     - High
     - A binding ``settle`` row applies at every corner after extraction. The
       response to the 10 mV step must enter the 0.1 % band and stay in it to
       the end of the run. ``settle.settle_ns`` must be at most 1000 ns in a
       4 us run, and the bench prints the end time of the run when the output
       never settles.
     - Settle bench at every corner on the extracted netlist, with the
       ``settle`` row.
     - Not built yet. The row is in the configuration and listed in
       ``signoff/pending``. Runs come with sign-off of the whole block.

Cases from the review of the work items
=======================================

A later review of the plan's steps found that the stability and noise
relations needed figures the first tables did not hold. The numbers are
those of the plan's review.

.. list-table:: Table cases, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 25
     - The stability model needs the capacitance at ``x2`` and ``y2``
       (cascode sources, sink and pair drains, junctions and the MIM bottom
       plate), but the tables held only Cgg, Cgd and Cdd per width, and the
       two-terminal MIM model gives no bottom plate.
     - High
     - The tables add Css/W and the junction capacitance per area and per
       perimeter over reverse bias. The MIM parasitics come from the PDK's
       layer capacitances and are held against the extraction of ``ccomp``.
     - Second simulation of a device of another width. Extraction of
       ``ccomp``.
     - ``tests/test_characterise.py`` holds the drain capacitance of a device
       held off at twice the table width, with 12 um2 and 80 um of drain,
       to the sum of the table's edge, area and perimeter terms within 5 %
       (0.05 % seen for the nfet, 0.03 % for the pfet). ``make check-mim``
       runs in CI after sign-off and holds the model's MIM parasitics to the
       extraction within a factor 1.25 (46.2 fF against 44.4 fF from
       ``out`` to each bottom plate, 10.6 fF against 10.9 fF from each bottom
       plate to the substrate). The stability model places both on ``x2``
       and ``y2`` (``tests/test_stability.py``). The loop bench is not yet
       run.
   * - 26
     - The noise relation takes the flicker noise at the row's frequency
       with the tables' exponent, but the tables held only the coefficient
       at 1 kHz.
     - Medium
     - The tables store the flicker exponent per kind, length and corner.
     - Noise relation against a hand calculation. Noise bench.
     - The exponent is stored for every noise point and checked against a
       second simulation at 10 Hz, 1 kHz and 100 kHz
       (``tests/test_characterise.py``). ``tests/test_hand.py`` holds the
       noise relation, which raises the flicker term to the table's
       exponent, to a hand calculation. The noise bench is not yet run.
