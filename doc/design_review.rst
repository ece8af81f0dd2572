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

The first five steps of the order of work are built. The first contains the
three central cells (input pair, compensation capacitors and bias resistor),
which the sign-off command takes through DRC, LVS and extraction, and the
guard-ring check ``icepole.checks.guard``. The second contains the device
tables, and the third the passive tables, the hand relations, the stability
model and the worst-corner reporter (*Device characterisation* and *Hand
relations, stability model and worst-corner reporter*). The fourth is the
sizer, ``icepole size``, which ``make size`` runs on the locked limits. It
writes the sizing, committed as ``design/opamp.sizing.json``, with a
prediction of every row at the nine corners, and a report beside it. The
fifth is the netlist step, ``icepole netlist``, which writes the schematic
of ``opamp``, its bias cell and the central cells and their layout
parameters from the sizing alone, by a plain writer and by an Hdl21
generator, and the operating-point bench, whose run at the nine corners
``icepole check oppoint`` holds against the sizing. CI rebuilds the sizing
and the netlists in steps of their own and fails when a rebuild changes a
committed file. The trim stage that will end the sizer is not built.

The sixth step is built. Every bench holds its rows on the schematic at the
nine corners, the offset row with 40 mismatch samples at each, and the
operating-point bench compares the operating point with the sizing, both in
*Results*. The hand check of the seventh step is built, and the repairs of the
tables, the stability model and the sizer that it called for are in place
(findings 29 to 33, causes C1 to C4). On the schematic the resized block meets
every binding row at the nine corners. Figures of the sizing marked as
predicted come from the tables and the models. Tests or runs that do not exist
yet are marked as not yet run, with the step that will add them.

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
     - The sizer ``icepole size`` and ``make size``, from the specification
       to a sized ``opamp`` committed as ``design/opamp.sizing.json``, with
       predictions of every row at the nine corners.
     - Built, without the trim stage
   * - Netlists
     - Hdl21 and plain netlists, the bias cell, and the operating-point
       bench held against the sizing at every corner.
     - Built
   * - Benches
     - The bias, loop, supply, noise and settle benches, then the remaining
       benches, with every row held on the schematic at every corner.
     - Built
   * - Trim and hand check
     - The trim stage at the end of ``icepole size``, which moves Cc and the
       output stage by simulation, and the hand relations held against
       ngspice.
     - Hand check built (``icepole check``, *Hand check*), trim stage
       not built
   * - Layout and sign-off of the whole block
     - Layout of ``opamp``, extraction, sign-off over the corners and the
       fault patches.
     - Not built
   * - Views and crossing study
     - Symbol, LEF, Verilog-A model, datasheet and the crossing study.
     - Not built

Predictions of the sizing
=========================

By prediction, the committed sizing meets every binding row of the locked
limits at the nine corners and misses the slew stretch row (5.825 V/us at
``ss_cold`` against 10 V/us). It is short of two of its design targets:

* a phase margin of 58.21 degrees at ``ff_hot``, against 60 to 65 degrees
* a unity-gain frequency of 10.99 MHz at ``ss_cold``, against 13 MHz

The figures below are the sizing's own. The sign-off run at commit 249b617
simulated the schematic beside them (*Results*, Rows of the specification on
the schematic). The tightest headroom names, among the devices that must
stay saturated, the one whose VDS sits least above its VDSAT. MNB4 sinks the
current of the translinear stack of MOPR and MFPR, and MPB5 feeds the stack
of MONR and MFNR.

.. list-table:: Loop and headroom at each corner, predicted
   :header-rows: 1
   :widths: 12 12 12 12 14 14 12 12

   * - Corner
     - Cascode gm over gm1
     - Phase margin (deg)
     - Gain margin (dB)
     - 0 dB crossings
     - Tightest headroom (V)
     - MNB4 headroom (V)
     - MPB5 headroom (V)
   * - ``tt``
     - 3.67
     - 66.46
     - 17.53
     - one, at 14.25 MHz
     - M7, 0.110
     - 0.5095
     - 0.9647
   * - ``ss_cold``
     - 4.22
     - 71.06
     - 18.79
     - one, at 10.99 MHz
     - M7, 0.0827
     - 0.2715
     - 0.864
   * - ``ss_hot``
     - 3.61
     - 68.94
     - 18.42
     - one, at 11.89 MHz
     - M7, 0.158
     - 0.6036
     - 0.9697
   * - ``ff_cold``
     - 3.76
     - 62.80
     - 14.69
     - one, at 18.35 MHz
     - M7, 0.0938
     - 0.432
     - 0.9588
   * - ``ff_hot``
     - 3.06
     - 58.21
     - 13.90
     - one, at 19.29 MHz
     - M10, 0.0761
     - 0.7454
     - 1.028
   * - ``sf_cold``
     - 4.01
     - 67.56
     - 17.65
     - one, at 13.61 MHz
     - M7, 0.0794
     - 0.1727
     - 1.073
   * - ``sf_hot``
     - 3.35
     - 64.08
     - 16.22
     - one, at 14.49 MHz
     - M5, 0.0850
     - 0.5076
     - 1.173
   * - ``fs_cold``
     - 3.85
     - 67.10
     - 16.39
     - one, at 14.02 MHz
     - M3, 0.0845
     - 0.5608
     - 0.7607
   * - ``fs_hot``
     - 3.32
     - 64.79
     - 17.30
     - one, at 14.77 MHz
     - M10, 0.0906
     - 0.8987
     - 0.8561

The output ratio is the quiescent current of MOP over the current of its
translinear stack. IREF is the current of the beta multiplier's resistor
leg. The common-mode ceiling is the input level at which the tail runs out of
room. MS3 over MS1 is the current that MS3 can sink with the start-up node
at the tables' least VDS (0.1 V), over the current of MS1. The sizer widens
MS3 until this ratio is at least 4 at every corner, so the node sits below
0.1 V and MS2 is held off. The leak of MS2 is taken with the node at 0.1 V
and is therefore an upper bound.

.. list-table:: Currents at each corner, predicted
   :header-rows: 1
   :widths: 10 10 9 9 9 9 11 9 12 12

   * - Corner
     - Supply (uA)
     - IREF (uA)
     - Output ratio
     - MS1 (uA)
     - MS3 over MS1
     - MS2 leak (nA)
     - Pair gm/ID
     - Common-mode ceiling (V)
     - Slew rate (V/us)
   * - ``tt``
     - 337.9
     - 5.267
     - 23.9
     - 1.59
     - 10.6
     - 7.43e-12
     - 19.5
     - 2.25
     - 9.623
   * - ``ss_cold``
     - 240.5
     - 3.725
     - 22.1
     - 1.74
     - 5.81
     - 1.63e-18
     - 24.8
     - 2.11
     - 5.825
   * - ``ss_hot``
     - 424.3
     - 6.338
     - 23.0
     - 1.15
     - 17.0
     - 4.15e-07
     - 14.9
     - 2.35
     - 10.45
   * - ``ff_cold``
     - 311.6
     - 4.873
     - 23.5
     - 2.21
     - 8.23
     - 3.15e-17
     - 24.5
     - 2.18
     - 9.934
   * - ``ff_hot``
     - 537.4
     - 8.246
     - 24.5
     - 1.45
     - 20.1
     - 2.27e-06
     - 14.8
     - 2.40
     - 17.49
   * - ``sf_cold``
     - 259.0
     - 4.122
     - 23.4
     - 1.84
     - 10.4
     - 2.27e-16
     - 24.7
     - 2.06
     - 7.265
   * - ``sf_hot``
     - 449.8
     - 6.952
     - 24.4
     - 1.22
     - 22.8
     - 7.61e-06
     - 14.9
     - 2.29
     - 12.85
   * - ``fs_cold``
     - 263.7
     - 4.137
     - 23.7
     - 2.11
     - 4.03
     - 2.43e-19
     - 24.7
     - 2.24
     - 7.491
   * - ``fs_hot``
     - 455.2
     - 6.976
     - 24.5
     - 1.37
     - 12.9
     - 1.37e-07
     - 14.9
     - 2.47
     - 13.14

Findings of the review
======================

The numbers in the failing cases come from small ngspice decks of single
devices, a simulated beta multiplier and linear loop models. No whole
amplifier has been simulated. The figures marked as predicted come from the
committed sizing.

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
       loop bench (``benches/loop.sp``, Middlebrook's double injection at
       ``out``) takes the phase margin at the 0 dB crossing with the least
       margin and the gain margin at the -180 degree crossing with the least
       margin, and ``tests/test_benches.py`` holds both on model loops. Models
       with three 0 dB crossings whose least phase margin is at the first
       (14.6 degrees) or at the last (39.6 degrees), and with three -180 degree
       crossings whose least gain margin is at the first (12.17 dB) or at the
       last (10.45 dB), are reported at that crossing within 0.4 %. The cascode
       gm over gm1 is predicted least at ``ff_hot``, 3.343 against the floor of
       3. On the schematic, in the sign-off run at commit 4ffd9e6, the loop
       crosses 0 dB once at each of the nine corners, as predicted, and the
       gain margin is least at ``ff_hot``, 11.99 dB against 11.73 dB predicted
       and the row's 10 dB. The phase crosses -180 degrees three times at
       ``ff_hot`` and ``sf_hot``. The run on the extracted netlist comes with
       the layout of the whole block.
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
     - The relation and its loaded form are printed by ``icepole hand`` beside
       the worked example (1.719 GHz and 656 MHz, against the document's
       1.35 GHz), and ``tests/test_stability.py`` finds the model's pair with
       the 5 pF load between the two (943 MHz). The stability model now covers
       ``x2``, ``y2``, ``gp``, ``gn``, ``gp1`` and ``out``. On the schematic,
       in the sign-off run at commit 4ffd9e6, the loop bench reads phase
       margins 1.6 to 7.6 degrees under the model. With every bias line held to
       its rail by 10 nF (``benches/loop_held.sp``, a diagnosis that holds no
       row) the model's phase margin holds within 1.5 degrees and its
       unity-gain frequency within 4.1 % at every corner, so the loaded model
       stands and the rest of the difference is finding 29. In the sign-off
       run at commit 249b617 the model of the whole block reads the phase
       margin within 0.52 degrees of the loop bench at every corner.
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
     - The relations with every term run in ``tests/test_hand.py``: the input
       noise and the offset sigma of pair, sinks and mirror each match a hand
       calculation written out in the test within 0.01 %, so a factor of 2 or a
       missing term fails. Predicted, not yet simulated: the sizer gives each
       sink 1087 um2 (W = 135.8 um, L = 8 um) and each mirror source 236 um2
       (W = 71.4 um, L = 3.31 um), at a gm/ID of 5.45 and 4.18 at ``tt``. The
       input noise is worst at ``ss_hot``, 22.47 nV/rtHz against 25, with terms
       of 76.07 (pair thermal), 3.197 (pair flicker), 257.4 (sink thermal),
       71.99 (sink flicker), 59.90 (mirror thermal) and 36.50 nV2/Hz (mirror
       flicker). The offset sigma is worst at ``ss_cold``, 1.177 mV against
       1.5, with terms of 0.2915 (pair), 0.2443 (sinks) and 0.8491 mV2
       (mirror). The pair runs past the tables' noise points, so its noise is
       taken at the nearest one (gm/ID 11.7 for 15 at ``ss_hot``), as the
       sizing notes. In the sign-off run at commit 4ffd9e6 the noise bench
       reads 20.61 nV/rtHz at ``ss_hot``, its worst, and 5.6 to 9.0 % under the
       prediction at every corner. In the sign-off run at commit b6094a6 the
       offset bench, 40 samples at each corner, reads 1.155 (``ff_hot``) to
       1.529 mV (``ss_cold``), 25 to 31 % above the prediction, and misses the
       limit at ``ss_cold``. In a trial at the same commit, not kept, each
       device's threshold was moved by 1 mV in turn at the operating point,
       and the sensitivities times the kit's mismatch of each device add up
       to 1.350 mV there, of which the mirror holds 1.23, the sinks 0.35 and
       the pair 0.23 mV2, against the sizer's 0.85, 0.24 and 0.29 mV2
       In the sign-off run at commit 249b617, on the resized block, the offset
       sigma reads 1.112 to 1.422 mV and meets the limit at every corner, and
       the noise is worst at ``ss_hot``, 21.10 nV/rtHz.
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
     - The sizing report gives the common-mode ceiling at every corner.
       Predicted: the sizer sets the pair to W = 1280 um and L = 1 um per
       device, at a gm/ID of 14.8 (``ff_hot``) to 24.9 (``ss_cold``). At
       ``sf_cold`` the tail keeps 0.4212 V above its VDSAT, and the
       common-mode ceiling is least there, at 2.071 V. The netlist step
       writes the pair cell at that size, and sign-off passes its DRC, LVS
       and extraction. The operating-point bench on the schematic (*Results*) keeps every device that must stay saturated out
       of triode at every corner, ``sf_cold`` included. The common-mode
       ceiling itself is not yet simulated and comes with
       the benches.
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
     - Predicted: the supply current is 325.1 uA at ``tt`` and 540.7 uA at
       ``ff_hot``, 1.66 times as much. The operating-point bench on the
       schematic gave 313.0 and 518.2 uA, and MB1, the
       reference current, 5.696 and 9.447 uA against 5.721 and 9.429 uA
       predicted. The prediction is under the limit of 600 uA but 0.7 uA over
       the target of 540 uA (90 % of the limit). IREF is 1.66 times its ``tt``
       value at ``ff_hot`` and 0.657 times at ``ss_cold``. In the sign-off run
       at commit 4ffd9e6 the supply bench reads the same 313.0 and 518.2 uA,
       and the bias bench's reference current, held against the sizing by
       ``icepole check bias``, is 5.696 and 9.447 uA. In the sign-off run at
       commit 249b617 the supply bench reads 334.3 uA at ``tt`` and 529.5 uA
       at ``ff_hot`` against 337.9 and 537.4 uA predicted, and the reference
       current is within 1.6 % of the prediction at every corner.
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
     - ``tests/test_size.py`` sizes a specification with a noise limit of
       5 nV/rtHz and finds the sizing written with the noise row unmet. A
       garbled specification, a min above a max, a row without a unit and a
       corner outside the tables each stop the sizer with one line of error
       and write nothing.
   * - 7
     - A slew step from 0.8 V to 1.8 V ends above the input common-mode
       ceiling at ``sf_cold`` (1.70 to 1.73 V). The tail is starved and the
       bench no longer measures slew.
     - Medium
     - The step runs from 0.8 V to 1.5 V. The sizer checks the top of the
       step against the common-mode ceiling.
     - Slew bench at ``sf_cold``.
     - Predicted, not yet simulated: the common-mode ceiling at ``sf_cold``
       is 2.071 V, 0.571 V above the top of the step at 1.5 V. The sizer
       reports the ceiling at every corner and holds its least value above
       the step top as one of its targets. In the sign-off run at commit
       b6094a6 the slew bench at ``sf_cold`` reads 5.87 V/us on the rising edge
       and 8.60 V/us on the falling one, against 7.17 predicted for both, and
       the output reaches 1.5001 V at the top of the step, so the tail is
       not starved.
   * - 8
     - Because SR / wun = Itail / gm1 = 2 / (gm/ID), a pair at gm/ID 18 and
       13 MHz cannot exceed 9.1 V/us on the slew stretch row.
     - Medium
     - No rule fixes the gm/ID of the pair. The sizer trades it against the
       slew stretch row and reports the trade.
     - Slew bench at ``ss_cold``.
     - Predicted, not yet simulated: the slew rate is least at ``ss_cold``,
       5.499 V/us against the stretch row's 10 V/us, with the pair at a
       gm/ID of 24.9 there, so the stretch row is predicted unmet. The sizer
       reports the slew rate and the pair's gm/ID at every corner. It
       shortens the pair when the phase margin is short and never lengthens
       it for slew, so the stretch row yields to the binding phase-margin
       row. In the sign-off run at commit b6094a6 the slew bench reads
       4.72 V/us at ``ss_cold`` on the rising edge, the slower at every corner,
       against 5.50 predicted, and 6.56 V/us on the falling edge. The stretch
       row is missed at six corners and listed in ``signoff/pending``. The
       mean of the two edges is within 5 % of the prediction at every corner,
       since the tail node follows the output and its capacitance takes tail
       current on the rising edge and gives it back on the falling one.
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
       saturation fail the table build (``tests/test_convert.py``). The
       sizer checks the headroom of every device that must stay saturated at
       every corner, the sinks and sources under the translinear stacks
       among them. Predicted, not yet simulated: MNB4 has its least
       headroom at ``sf_cold``, 0.1908 V, and MPB5 at ``fs_hot``, 0.6309 V,
       over the nine corners. MFP1 sits at a VSB of 1.542 V at ``sf_cold``
       and 1.531 V at ``sf_hot``, past the tables' 1.5 V, as the sizing
       notes, and its figures there are taken at the edge of the tables.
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
     - The resistor fault is planted against the ``unity_gain_frequency`` row
       and caught in the sign-off run at commit 4ffd9e6, at 5.36 MHz at
       ``ss_cold``, where the clean design's least frequency is 10.71 MHz. Cc
       halved is planted (``tests/faults/cc_halved.patch``) since the clean
       design meets the phase margin, and in the sign-off run at commit
       249b617 it is caught at 24.94 degrees at ``ff_hot``, while the resistor
       fault is caught at 5.68 MHz at ``ss_cold``.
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
       step. The tables take one process for each device, corner and
       temperature, two for mismatch and four for the passives, 36 in all,
       and the tables step took 127 s on 8 workers in CI at commit 249b617
       (*Device characterisation*, Build time).
   * - 12
     - The unity-gain frequency spans 0.77 to 1.55 times its typical value
       over the corners and is lowest at ``ss_hot``, not at ``ss_cold``.
     - Low
     - The sizer takes the worst corner from the tables, not from the text of
       the plan.
     - Loop bench at every corner.
     - On the schematic, in the sign-off run at commit 4ffd9e6, the unity-gain
       frequency is least at ``ss_cold``, 10.71 MHz, and 12.13 MHz at
       ``ss_hot``, as the sizing predicts (10.96 and 12.12 MHz). The run on the
       extracted netlist comes with the layout of the whole block.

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
     - Met on the schematic. In the sign-off run at commit b6094a6 the startup
       bench gives 0 us and a ratio of 1.000 at every corner: the voltage on
       the beta multiplier's resistor and the supply current are within 10 %
       of the operating point at full supply by the end of the ramp. Its tests
       (``tests/test_benches.py``) hold a model whose reference never starts
       to the end of the run, 40 us, and a ratio of 0.1, and models that
       start late to their hand start times. The fault that leaves the
       start-up injector MS2 out of ``bias``
       (``tests/faults/startup_removed.patch``) must fail the ``startup`` row;
       without MS2 the reference stays near zero at ``tt`` and the cold
       corners while the operating point at full supply is live. Runs on the
       extracted netlist come with the layout of the whole block.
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
     - The settle bench runs at every corner on the schematic. In the sign-off
       run at commit 4ffd9e6 it settles in 53.7 to 181.5 ns, slowest at
       ``ss_cold``, against 1000 ns. Its tests (``tests/test_benches.py``) hold
       a one-pole follower to its hand settling time, 74.05 against 74.06 ns,
       and see the end of the run, 4000 ns, printed for an undamped L-C model
       that rings and for one that settles only in the last tenth of the run.
       Runs on the extracted netlist come with the layout of the whole block.

Cases from the review of verification through the sign-off command
===================================================================

The plan was then changed so that Icepole runs its benches only through
``signoff sim`` and ``signoff run``, predicts every row at the nine corners,
characterises the passives and writes the central cells from the sizing. The
review of that change ran the sign-off command on a configuration of a single
resistor cell and simulated no amplifier. Its cases are numbered on from
those of the first review.

.. list-table:: Verification cases, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 13
     - The trim step ran after the netlist step and rewrote the sizing that
       the netlist step reads. A Cc trimmed from 3.2 pF to 2.0 pF stayed at
       3.2 pF in the cells and the layout parameters. Sign-off then judged
       the untrimmed block, the fault that halves Cc (1.6 pF) was missed,
       and the hand check compared 2.0 pF with 3.2 pF. A second ``make``
       trimmed the trimmed values again.
     - High
     - The trim is the last stage of ``icepole size``, which alone writes
       the sizing. ``icepole netlist`` reads only the sizing and writes
       ``cells/`` and ``layout/params/``, which are the only files the
       layout scripts read. A fault patch changes the generated files and
       rebuilds the layout without running the sizer.
     - ``make`` twice from a clean clone, the second run doing nothing and
       ``git diff`` staying empty. A test that Cc, RB and the output-stage
       sizes are equal in the sizing, ``cells/`` and ``layout/params/``.
     - ``icepole size`` is the only writer of ``design/opamp.sizing.json``,
       and ``icepole netlist`` reads only that file and writes ``cells/``
       and ``layout/params/``. The size and netlist steps of ``.ci/run``
       rebuild both and fail when a committed file changes, and its last
       step asks ``make --question`` whether the tables, the sizing, the
       netlists or the GDS files would be rebuilt, and fails if so.
       ``tests/test_size.py`` rebuilds the sizing through ``make size`` and
       finds it equal, byte for byte, to the committed file, and
       ``tests/test_netlist.py`` rebuilds the netlists and parameter files
       and finds them equal, and holds Cc (unit size and count), RB, the
       pair (W, L, fingers and rows) and the output stage equal in the
       sizing, ``cells/`` and ``layout/params/``. The trim stage is not yet
       built.
   * - 14
     - The values file of a sign-off run holds only figures that a row
       names. The supply bench printed ``iref_ua``, but no row named it, so
       the hand check of the reference current and the test behind the
       second RB-doubled fault had nothing to read. A run voided at one
       corner dropped that row at every corner while the command returned 0,
       and every ``signoff sim`` of a bench writes the same folder.
     - High
     - Every figure that Icepole reads has a stretch row without a limit,
       which ``values.csv`` lists as measured with no limit. A row with
       fewer values than corners fails whatever reads it. The trim copies
       the ``values.csv`` of each candidate at once, and the hand check runs
       its own ``signoff sim --corner tt``.
     - Reference-current check, passing on the design and failing with RB
       doubled. A candidate with a voided corner is ranked as failed.
     - The rows ``reference_current`` (``bias.iref_ua``) and ``startup_leak``
       (``bias.leak_ua``) have no limit and carry the bias bench's figures into
       ``values.csv``, which ``icepole check bias`` reads; in the sign-off run
       at commit 4ffd9e6 both list nine values. The check fails on a missing
       corner or a garbled file (``tests/test_reference.py``), and exits 1
       when a comparison is beyond its bound. The second resistor fault,
       ``rbias_doubled_current``, runs ``make check-reference`` and is caught
       in the sign-off run at commit 249b617, the reference current 48.1 to
       49.5 % under the sizing at every corner. The ranking comes with the
       trim stage. The sizer predicts a ``bias.iref_ua`` row,
       where a specification holds one, from MB1's current.
   * - 15
     - At the top level the n+ ring of the input pair sits on the tail node,
       an internal net without a label. A guard-ring check that asks every
       ring for a labelled supply fails the correct layout of ``opamp``, or
       has to be loosened until a ring on any net passes.
     - Medium
     - The check holds each ring to the body net of the devices inside it,
       taken from the connectivity of the layout, and substrate rings to
       ``vss``.
     - The correct block passes. Copies with the pair's ring removed or tied
       to ``vdd`` fail.
     - Not yet built. The guard check holds every device to a closed ring of
       the right type and every ring to a labelled port. In
       ``tests/test_guard.py`` a closed ring passes, while an open ring, a
       ring of the wrong type, a device outside its ring and a ring without
       a labelled net fail, and the pair cell passes with its two rings. The
       rule of the body net comes with the layout of the whole block.
   * - 16
     - The central cells are signed off before the sizer exists, and the
       netlist step later writes them from the sizing.
     - Low
     - None needed. The cells stay hand-written until the netlist step
       replaces them with generated files and adds the rebuild test.
     - Rebuild test, from the netlist step on.
     - In place. ``icepole netlist`` writes the schematics and layout
       parameters of ``pair``, ``ccomp`` and ``rbias`` from the sizing
       (1280/1 um in 8 rows, two 21.86 um MIM squares a capacitor, RB
       7.89 um long), and sign-off passes DRC, LVS and extraction of each.
       ``tests/test_netlist.py`` holds a rebuild equal to the committed
       files.

Cases from the hand-sized schematic
===================================

A schematic of the planned topology was sized by hand and run through the
sign-off command on the schematic at the nine corners, with the locked
limits and 40 mismatch samples of the offset row at each corner. It met every
binding row there, two of them by thin margins, and nothing was laid out. It
serves as a point of comparison for the sizer, and its findings changed the
plan.

.. list-table:: Schematic cases, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 17
     - With the output-leg cascodes at the plan's floor of 3 gm1 (legs of
       27 uA), the phase margin was 55 degrees at ``tt`` and 41 degrees at
       ``ff_hot``. Reaching 55 degrees at ``ff_hot`` took about 4.8 gm1, and
       the total current rose from the planned 215 uA to 310 uA at ``tt``
       and 516 uA at ``ff_hot``.
     - High
     - The cascode gm is sized from the stability model at the worst corner,
       with 3 gm1 as a floor only. The budget table is a starting point, and
       the predictions at every corner decide.
     - Stability model held against the loop bench at every corner. Supply
       bench at ``ff_hot``.
     - The cascode gm is 3.343 gm1 at ``ff_hot``, its least, where the phase
       margin is predicted at 56.59 degrees. On the schematic, in the sign-off
       run at commit 4ffd9e6, the loop bench reads 48.99 degrees there, so the
       row is missed, and 55.41 at ``sf_hot``. With the bias lines held it
       reads 55.39 at ``ff_hot`` (finding 29). The supply bench reads 313.0 uA
       at ``tt`` and 518.2 uA at ``ff_hot``, against 325.1 and 540.7 uA
       predicted. In the sign-off run at commit 249b617, with the bias lines
       in the model and a bypass capacitor on ``vbp2``, the cascode gm is
       3.06 gm1 at ``ff_hot`` and the loop bench reads 58.50 degrees there,
       so the row is met.
   * - 18
     - The gate capacitance of the mirror sources at ``gp1`` makes a
       pole-zero doublet near the unity-gain frequency. Making M7 8 um long
       instead of 4 um lowered the offset sigma at ``tt`` from 1.45 to
       1.07 mV, but cut the worst unity-gain frequency from 11.6 to 9.7 MHz
       and the worst phase margin from 58 to 50.5 degrees. A wider M7 of the
       same length left the offset unchanged.
     - High
     - The stability model carries ``gp1``. The sizer weighs the mirror's
       length against the loop and budgets the mirror's offset term with its
       gm ratio.
     - Stability model held against the loop bench. Offset bench at every
       corner.
     - ``tests/test_stability.py`` finds the doublet of the mirror's gate
       capacitance in the model. Predicted, not yet simulated: each mirror
       source is W = 71.4 um and L = 3.31 um, for an area of 236 um2. The sizer
       divides the mirror's share of the offset area by the square root of a
       cost that doubles on every pass short of the phase-margin target, up to
       16, and the sizing ends at 16. The mirror's offset term is still the
       largest at ``ss_cold`` (0.8491 mV2). At ``tt`` the lowest poles of the
       model past the dominant one lie at 22.84, 45.86 and 78.39 MHz, against a
       unity-gain frequency of 15.07 MHz. The sizing holds no zeros, so it does
       not show the doublet itself. On the schematic, in the sign-off run at
       commit 4ffd9e6, the loop crosses 0 dB once at every corner, the
       unity-gain frequency is least at ``ss_cold``, 10.71 MHz against 10.96
       predicted, and the settle bench settles to 0.1 % in 53.7 to 181.5 ns,
       slowest at ``ss_cold``. In a trial at commit b6094a6, not kept, that
       moved each device's threshold in turn, the mirror holds 0.92 of the
       1.40 mV2 of the offset at ``tt``, the largest share.
   * - 19
     - The offset sigma of 40 samples read 1.447 mV at ``ss_cold`` against
       a limit of 1.5 mV, 3.5 % under it, while the relative spread of a
       sigma from 40 samples is about 11 %.
     - Medium
     - The sizer aims the worst-corner prediction of the offset sigma at no
       more than 0.8 times the limit.
     - Sizing report. Offset bench at every corner.
     - The sizing report lists the target. Predicted, not yet simulated:
       the offset sigma is worst at ``ss_cold``, 1.177 mV, against 0.8
       times the limit, 1.2 mV, so the target is met. Not met on the
       schematic: in the sign-off run at commit b6094a6 the 40 samples read
       1.529 mV at ``ss_cold`` against 1.5, 1.30 times the prediction. The same
       bench with 300 samples (``signoff sim signoff/opamp.toml offset
       --schematic --samples 300``) reads 1.396 mV there, so the 40 seeds of
       the run read about 10 % high, within the spread that this finding
       names, and the prediction is 16 % under that (finding 33). In the
       sign-off run at commit 249b617, on the resized block, the 40 samples
       read 1.422 mV at ``ss_cold``, under the limit, against 1.184 mV
       predicted.
   * - 20
     - The sinks (gm/ID 5.4) and the mirror (4.3) had a VDSAT of 0.27 and
       0.38 V at ``tt`` and of 0.44 and 0.58 V at ``ff_hot``. A cascode-gate
       diode 2 um wide put M5 and M6 in triode at ``ff_hot`` (VDS of 0.05
       and 0.08 V), where the phase margin read 37 degrees.
     - High
     - Every device that must stay saturated is held at least 50 mV above
       its VDSAT at every corner, from that corner's tables.
     - Sizing report. Operating point of the supply bench at ``ff_hot``.
     - The sizer checks the 22 devices that must stay saturated at every
       corner. Predicted: the tightest headroom is least at ``fs_cold``,
       0.07443 V on M3, and the tightest device of each corner is listed in
       `Predictions of the sizing`_. At ``ff_hot`` M5 and M6 keep 0.09091 and
       0.1010 V. The operating-point bench on the schematic keeps every one of
       the 22 out of triode at every corner, but with less room than predicted:
       M5 and M6 keep 0.0393 and 0.0392 V at ``ff_hot`` and 0.0108 and 0.0209 V
       at ``sf_hot`` (0.0745 predicted), and M7 and M8 30 to 42 mV at the cold
       corners. In the sign-off run at commit 4ffd9e6 the
       loop bench reads a DC gain of 81.0 and 80.6 dB at ``ff_hot`` and
       ``sf_hot``, against 87.3 and 87.4 dB predicted, above the limit of
       75 dB. With unit fingers (finding 30) the operating-point bench in the
       run at commit 249b617 keeps at least 78.1 mV at every corner (M10 at
       ``ff_hot``), within 20 mV of every predicted margin.
   * - 21
     - The class-AB output current was 137.6 uA, against 120 to 126 uA from
       the replica ratio, because the output devices at L = 0.5 um see
       about 1.65 V of VDS while their replicas sit at their own VGS.
     - Medium
     - The output current is taken from the tables at the VDS of the output
       devices.
     - Supply bench. Hand check of the supply current at ``tt``.
     - Predicted: MOP carries 17.7 (``ss_hot``) to 18.3 (``ff_cold``) times the
       current of its translinear stack, against 16.8 from the widths of MOP
       and MOPR (21.64 and 1.29 um at the same length). The sizing thus counts
       the output about 5 to 9 % above the replica ratio. On the schematic the
       operating-point bench found MOP 11 to 25 % under the prediction at
       ``tt``, ``ff_cold``, ``ff_hot``, ``sf_cold`` and ``sf_hot`` and 9 % over
       it at ``ss_hot``, through the replicas' fingers (finding 30). In the
       sign-off run at commit 4ffd9e6 the supply bench reads 313.0 uA at ``tt``
       against 325.1 uA predicted, and 9.6 and 11.0 % under the prediction at
       ``ff_cold`` and ``sf_cold``. With each stack's one replica finger
       carrying a reference current, in the run at commit 249b617 MOP is
       within 5.1 % of the prediction at every corner and the supply within
       3.4 %.
   * - 22
     - The schematic had no drain or source areas, so no junction
       capacitance, which the layout will have.
     - Medium
     - Every MOS device in the netlists carries areas and perimeters from W
       and nf, and the stability model counts them.
     - Netlist test. Hand check of the phase margin.
     - The model half is in place. Each of the 17 devices of the stability
       model carries drain and source junctions from areas and perimeters
       computed from its W and nf (``icepole.circuit.diffusion``), with
       diffusion 0.29 um long shared between fingers. The model now holds
       every device of the block but the start-up devices, with the same
       junctions (finding 29). Every predicted phase margin of the sizing
       includes them, and in the sign-off run at commit 249b617 the loop
       bench on the schematic reads the phase margin within 0.52 degrees of
       the prediction at every corner. The sizing records the areas and
       perimeters of every device, and both netlists carry them:
       ``tests/test_netlist.py`` holds every MOS device of ``cells/`` to
       ``icepole.circuit.diffusion`` of its W and fingers within 0.1 % (the
       sizing's four figures) and to a hand value for four fingers, and
       compares the Hdl21 netlist with the plain one device by device
       (kind, W, L, fingers, areas, perimeters and nets). sky130-hdl21
       writes the same convention by default, as expressions, and the
       generator passes the sizing's numbers.
   * - 23
     - MS1 at the kit's longest length and narrowest width drew 1.6 uA at
       ``tt``. With MS3 at 4/1, MS2 leaked 0.11 uA at ``ss_cold`` and
       0.47 uA at ``fs_cold``.
     - Low
     - The start-up budget is 1.6 uA, and MS3 is sized for the worst leak.
     - Bias bench at every corner.
     - Predicted, not yet simulated: MS1 (W = 0.42 um, L = 20 um, the longest
       length that the PDK's models bin at that width) carries 1.15 uA
       (``ss_hot``) to 2.21 uA (``ff_cold``), and 1.59 uA at ``tt``, in line
       with the 1.6 uA of the schematic. Its current comes from the start-up
       table of the characterisation. The sizer widens MS3 until it can sink at
       least 4 times the current of MS1 with the start-up node at 0.1 V, the
       tables' least VDS, at every corner. MS3 is W = 31.23 um and L = 1 um,
       against 4/1 in the schematic, and the ratio runs from 4.00 (``fs_cold``)
       to 18.1 (``sf_hot``), so the node stays below 0.1 V and MS2 is held off.
       The leak of MS2, taken with the node at 0.1 V, is an upper bound of at
       most 0.000963 nA (``sf_hot``). The operating-point bench on the
       schematic gave MS1 within 0.09 % of its prediction at every corner and a
       leak of MS2 of at most 1.2e-18 A (``sf_hot``), far under its bound of 5
       % of MS1's current, with the start-up node holding MS2's gate below its
       threshold at every corner. The bias bench reads
       MS2's copy, its gate held at the start-up node and its terminals at
       ``vbp`` and ``vbn``, at its source: in the sign-off run at commit
       4ffd9e6 it puts -0.87 pA (``tt``) to -7.5 pA (``fs_hot``) into ``vbn``,
       the leakage of its source junction, so MS2 injects nothing at any
       corner. The run at commit b6094a6 gives the same figures, and the startup
       bench finds the reference and the supply current within 10 % of their
       operating point by the end of the ramp at every corner.

Cases from the review of the work items
=======================================

A later review read the plan's steps from the tables to the first measured
rows, written as work items, beside the plan and the project. Two of its
cases (25 and 26) are figures that the stability and noise relations needed
and the first tables did not hold. The numbers are those of the review of the
plan.

.. list-table:: Work-item cases, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 24
     - The supply bench printed a headroom figure from ``@m...[vdsat]``. A
       device probe that finds no device voids the whole run at that corner,
       so ``idd_ua`` was lost with it. On the extracted netlist every device
       is renumbered, so the binding supply row and the start-up rows would
       lose their values at every corner.
     - High
     - Benches that rows hold measure only node voltages and the currents of
       their own sources. The reference current comes from the bias bench
       through a copy of the unit device in the bench. Device figures come
       from an operating-point bench that holds no row and runs only under
       ``signoff sim --schematic``, since sign-off runs no bench that no row
       uses.
     - Bench tests on model amplifiers. The operating-point bench on a small
       transistor case. Sign-off on the extracted netlist.
     - The operating-point bench, ``benches/oppoint.sp``, holds no row and runs
       under ``signoff sim --schematic`` at the nine corners, where its device
       probes are allowed. It writes every device and node to a file of its run
       folder, which ``icepole check oppoint`` reads, and the run of sign-off
       notes it as not run because no row uses it. The bias, loop, noise,
       supply and settle benches measure only node voltages, inner nets by
       their schematic names, and the currents of their own sources, and each
       runs through ``signoff sim`` on model amplifiers in
       ``tests/test_benches.py``. The bias bench reads MB1 and MS2 through
       copies placed in the bench, sized by ``icepole netlist`` into
       ``benches/bias.copies.spice``. The remaining benches and the run on the
       extracted netlist are not yet built.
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
       held off at twice the table width, with 12 um2 and 80 um of drain, to
       the sum of the table's edge, area and perimeter terms within 5 % (0.05 %
       seen for the nfet, 0.03 % for the pfet). ``make check-mim`` runs in CI
       after sign-off and holds the model's MIM parasitics to the extraction
       within a factor 1.25 (46.2 fF against 44.4 fF from ``out`` to each
       bottom plate, 10.6 fF against 10.9 fF from each bottom plate to the
       substrate). The stability model places both on ``x2`` and ``y2``
       (``tests/test_stability.py``). The loop bench runs on the schematic
       (*Results*), and the run on the extracted netlist is not yet
       built.
   * - 26
     - The noise relation takes the flicker noise at the row's frequency
       with the tables' exponent, but the tables held only the coefficient
       at 1 kHz.
     - Medium
     - The tables store the flicker exponent per kind, length and corner.
     - Noise relation against a hand calculation. Noise bench.
     - The exponent is stored for every noise point and checked against a
       second simulation at 10 Hz, 1 kHz and 100 kHz
       (``tests/test_characterise.py``). ``tests/test_hand.py`` holds the noise
       relation, which raises the flicker term to the table's exponent, to a
       hand calculation. In the sign-off run at commit 4ffd9e6 the noise bench
       reads 14.75 to 20.61 nV/rtHz at 100 kHz and 54.0 to 74.8 nV/rtHz at
       1 kHz over the nine corners.
   * - 27
     - The netlist step held the plain and Hdl21 writers, the regenerated
       cells, the bias cell and three benches with their model tests, far
       more than one work item.
     - Medium
     - The step is split into the netlists with the bias cell, then the
       loop, supply, noise and operating-point benches.
     - None needed.
     - In place. The steps table lists the netlists and the benches as
       steps of their own.
   * - 28
     - The sizer stopped on a binding row without a relation, which repeats
       finding 6, and no relation existed for PSRR, CMRR, settling, start-up
       or area.
     - High
     - Such a row is written as "no prediction" and counts as unmet where it
       binds. Only a specification that cannot be read or that contradicts
       itself, or a corner outside the tables, stops the run.
     - Sizer test with such a row. Results print "no prediction".
     - ``tests/test_size.py`` sizes a specification with a binding row that
       has no relation and finds it written as "no prediction" and counted
       as unmet. The committed sizing writes ``psrr_plus``, ``cmrr`` and
       ``area``, stretch rows there, as "no prediction", and the sizer
       prints every row without a prediction.

Cases from the first sizing on the schematic
============================================

The committed sizing of the sizer was typed into a schematic with drain and
source areas as the sizer models them and run through benches of the plan's
kinds by the sign-off command at the nine corners, and its operating point
at each corner was compared device by device with the sizing. It met five
of the six binding rows on the schematic and missed the phase margin. The
figures in the failing cases are that review's, on the sizing of that time.

.. list-table:: Cases of the first sizing on the schematic, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 29
     - The phase margin was 49.1 degrees at ``ff_hot`` against 56.6
       predicted, and 55.5 against 62.7 at ``sf_hot``. The stability model
       grounds the bias lines, but ``vbp2`` is held only by a 1.02/2 um
       diode (about 12 uS) and carries the gate capacitance of M9 and M10
       (about 0.7 pF each), so it couples ``y1`` to ``y2``, where Cc2
       lands. A large capacitor on ``vbp2`` gave back 5.7 degrees, a MOS
       capacitor of 20/20 um 4.0 of them.
     - High
     - Every bias line is a node of the stability model, held by the gm and
       capacitance of its diode. A line whose impedance costs more than
       0.5 degree at any corner is bypassed by a capacitor drawn from kit
       devices, sized by the sizer and placed beside its diode.
     - Stability model against the loop bench at every corner, within
       2 degrees.
     - Confirmed on the schematic in the sign-off run at commit 4ffd9e6, 48.99
       degrees at ``ff_hot`` against 56.59 predicted and 55.39 with every bias
       line held to its rail by 10 nF (``benches/loop_held.sp``), and by the
       hand check, where taking the bias lines into the model cost 6.35 of the
       7.6 degrees missed at ``ff_hot``. Repaired at commits 8eca26a and
       249b617. Every bias line and inner node of the bias cell is a node of
       the stability model, each line's cost is the margin with it held less
       the margin with it free, and the sizer bypasses each line that costs
       more than 0.5 degree at any corner with a MOS capacitor of unit
       fingers at L = 4 um, MCVBP2 (64 pfet fingers of 5/4 um, 3.54 pF at ``tt``) on
       ``vbp2`` and MCVBN1 (4 nfet fingers of 4/4 um, 0.18 pF) on ``vbn1``. In
       the sign-off run at commit 249b617 the loop bench reads 58.50 degrees at
       ``ff_hot`` against 58.21 predicted and is within 0.52 degrees of the
       prediction at every corner, so the ``phase_margin`` row is met on the
       schematic (*Results*, Rows of the specification on the schematic).
   * - 30
     - The tables are swept at a 5 um finger, but the kit bins its models by
       finger width, and the sizer drew fingers of 0.56 to 8.2 um for the
       bias diodes, the translinear replicas, MON and MNB1. At ``ff_hot``
       ``vbp2`` sat 88 mV and ``vpf`` 57 mV from prediction, the output
       current was 147.6 against 173.6 uA, M5 and M6 kept 11 to 39 mV from
       triode at ``ff_hot`` and ``sf_hot`` (74 to 100 predicted), M7 and M8
       30 to 42 mV at the cold corners, and the DC gain at ``ff_hot`` was
       81.0 against 87.3 dB.
     - High
     - Every device is a whole number of unit fingers of one width per kind,
       inside a bin and away from its edges, and the tables are swept at
       that width and to the longest length drawn.
     - Second simulation of every device of the sizing at its own size.
       Operating-point bench against the sizing at every corner (20 mV,
       5 %).
     - Confirmed by the operating-point comparison at the nine corners and by
       the hand check's devices alone, whose current at the same bias was off
       by 45, 39, 30, 21 and 17 % for MONR, MOPR, MFNR, MPB3 and MNB2, fingers
       of 0.56 to 2.39 um. Repaired at commits 1d31e18 and 249b617. The tables
       are swept in unit fingers of 4 um (nfet) and 5 um (pfet), each inside
       its bin and at least 1 um from its edges, at lengths to 20 um, and every
       device but MS1 is drawn in whole unit fingers, one finger at a longer
       length where it would be narrower. ``tests/test_crosscheck.py`` holds
       every device that carries current, alone at its own size, within 3 % at
       ``tt`` and ``ff_hot``. In the run at commit 249b617 every node and every
       saturation margin is within 20 mV at every corner and 12 of 297 device
       currents are beyond 5 %, the split of the floating sources and the
       nearly off MFP1 (*Hand check*, Operating point), listed as
       ``icepole:hand_check:oppoint``.
   * - 31
     - The DC gain at ``ss_cold`` was 83.0 dB against 104.8 predicted. At
       the ss corners ``pfet_g5v0d10v5`` carries a substrate current of
       impact ionization that the model's ``id`` and ``gds`` leave out.
       For the output-leg cascode M10 at ``ss_cold`` its slope, 0.64 uS,
       lands on ``gp`` beside the cascode's own 0.09 uS and costs about
       18.6 dB.
     - High
     - The tables store the drain's terminal current, channel and substrate
       current, and a gds with the slope of the substrate current. Where it
       matters the sizer lowers the VSD of the PMOS cascodes at the ss
       corners or counts the loss.
     - Second simulation of M10 at ``ss_cold``, terminal conductance within
       5 %. Loop bench against the stability model at ``ss_cold``, within
       3 dB.
     - Confirmed by the hand check, where M10 alone at its ``ss_cold`` bias had a
       drain terminal conductance of 4.220 uS against a ``gds`` of 3.592 uS,
       and the loop with that slope from drain to body read 83.02 dB against
       the bench's 83.07 dB. Repaired at commits 1d31e18 and 8eca26a. The
       tables hold the drain's terminal current and conductance with ``isub``
       and its slope, and the stability model stamps the slope from drain to
       body. M10 alone at ``ss_cold`` now gives a terminal conductance of 3.887
       uS against the sizing's 3.878 uS (channel ``gds`` 3.343 uS, ``isub``
       slope 0.544 uS, ``tests/test_crosscheck.py``). In the sign-off run at
       commit 249b617 the DC gain at ``ss_cold`` is 102.8 dB against 103.1 dB
       predicted, and within 1.1 dB of the prediction at every corner.
   * - 32
     - The MB1 current at ``ss_cold`` and ``ss_hot`` was 10 to 13 % above
       prediction, and the supply at ``ss_hot`` 415 against 376 uA. MB3 at a
       VSD of 2.35 V carries 6.6 % of its current as substrate current, and
       MB1 receives both.
     - Medium
     - As finding 31. The bias bench holds the MB1 current to the sizing
       within 5 % at every corner.
     - Bias bench at every corner.
     - Confirmed by the operating-point and bias benches at commit 4ffd9e6 (MB1
       4.145 and 7.453 uA against 3.777 and 6.581 uA at ``ss_cold`` and
       ``ss_hot``, MB3 carrying 0.256 uA of substrate current beside 3.889 uA
       at ``ss_cold``). Repaired with finding 31, since the sizer's operating
       point now reads every device's terminal current. In the sign-off run at
       commit 249b617 the bias bench reads 4.211 and 7.230 uA at ``ss_cold``
       and ``ss_hot`` against 4.261 and 7.286 uA predicted, and ``icepole check
       bias`` holds all nine corners within 1.6 %.
   * - 33
     - Noise was predicted 6 to 10 % high and the unity-gain frequency 3 to
       7 % high at every corner, and the offset sigma 7 to 10 % low, which
       errs on the unsafe side of a limit aimed at 0.8 times.
     - Low
     - The hand check's bounds (10 %, 5 %, 15 %) hold them, and the offset
       relation is compared with the 40-sample run at every corner.
     - Hand check at every corner.
     - In the sign-off run at commit 249b617 the noise bench reads 5.6 to 7.7 %
       under the prediction and the unity-gain frequency 0.45 to 1.22 % under
       it, both within the hand check's bounds at every corner. The offset
       sigma of 40 samples reads 17.1 to 20.8 % above the prediction at every
       corner, beyond 15 %, while it meets the limit (1.422 mV at ``ss_cold``).
       The pooled coefficient (cause C2) and the simulated gm ratios move the
       prediction by under 2 %. Runs outside CI on that netlist at ``tt`` read
       1.185 mV from 300 samples, 12 % above the prediction of 1.057 mV, with
       the relation's sensitivities and the kit's mismatch at each device's
       size matching it, and per sample the offset runs 5 to 9 % above the
       threshold shifts times their sensitivities. Not traced further (*Hand
       check*, Offset sigma). Listed as ``icepole:hand_check:offset_sigma``.

Cases from the work items after the first sizing
================================================

The steps that follow were written as work items and read by a reviewer
beside the plan, the measurements above and the project, with three small
decks run at ``tt``.

.. list-table:: Work-item cases after the first sizing, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 34
     - The benches item planted Cc halved against the phase-margin row,
       which the clean design already misses at ``ff_hot``, and the current
       half of the resistor fault against a 5 % bound that the clean design
       misses at ``ss_cold`` and ``ss_hot``. A fault must turn a passing
       item into a failing one, so both entries would fail and sign-off
       would end FAIL.
     - High
     - The benches item plants only the noise and unity-gain faults, each
       naming the row's schematic item. Cc halved and the current fault
       come with the hand check, once their items pass on the clean design.
     - ``signoff run`` at the end of each item, with its faults passing.
     - The noise and unity-gain faults are planted as
       ``tests/faults/pair_quarter.patch`` and
       ``tests/faults/rbias_doubled_bandwidth.patch``, each naming its row's
       schematic item. In the sign-off run at commit 4ffd9e6 the resistor fault
       is caught, 5.36 MHz at ``ss_cold`` against 10 MHz, and the pair fault is
       missed, 22.21 nV/rtHz at ``ss_hot`` against 25 (20.61 clean). The pair
       runs near weak inversion, so its gm falls only 5.5 % at a quarter of its
       width. The miss stays planted and is listed in ``signoff/pending``. The
       resistor patch is now ``tests/faults/rbias_doubled.patch``, shared by
       ``rbias_doubled_bandwidth`` and ``rbias_doubled_current``, and
       ``tests/faults/write.py`` writes every netlist fault from ``cells/``.
       Once the clean design met the phase margin and the reference current,
       Cc halved and the current fault were planted. In the sign-off run at
       commit 249b617 Cc halved is caught at 24.94 degrees at ``ff_hot``, the
       current fault by ``make check-reference``, the resistor fault at
       5.68 MHz at ``ss_cold`` and the offset half of the pair fault at
       1.806 mV at ``ss_cold``, while the noise half is still missed,
       22.86 nV/rtHz at ``ss_hot`` (21.10 clean).
   * - 35
     - The sizing's reference current was the current of MB2 (the leg
       through RB), while a copy on ``vbn`` mirrors MB1 (the diode leg). The
       two legs sit 6.6 to 8.3 % apart, and a copy with its drain at
       ``vdd`` reads another 2.2 % high, so every corner missed 5 % where
       the model was right within 0.4 %.
     - High
     - The reference current is MB1's. The bias bench holds its copy's drain
       at ``v(vbn)`` with a source of its own and reads that source's
       current. A second simulation probes MB1 on the schematic.
     - Bias bench at ``tt`` within 1 % of MB1's probe and within 5 % of the
       sizing.
     - The sizing records MB1's current as ``currents.mirror_left`` and per
       device, and the operating-point bench probes MB1 on the schematic at
       every corner (5.696 against 5.721 uA at ``tt``). The bias bench reads
       MB1's copy, its drain held at ``v(vbn)``, into a source of the bench. In
       the sign-off run at commit 4ffd9e6 it reads 5.696 uA at ``tt``, -0.44 %
       from the sizing and within 0.001 % of MB1's probe in the operating-point
       run (``icepole check bias``). It is within 5 % of the sizing at seven
       corners and beyond at ``ss_cold`` and ``ss_hot`` (finding 32). The
       sizer's relation for a ``bias.iref_ua`` row now reads MB1's current too.
   * - 36
     - The hand check held the slew rate and offset sigma at ``tt``, but
       their benches came one item later, and a missing simulated value is
       an error, so CI would fail.
     - Medium
     - The remaining benches come before the hand check, so every figure it
       holds has a bench.
     - ``.ci/run`` at the end of the hand-check item.
     - In the order of work. ``icepole check oppoint`` holds only the
       operating point, whose bench exists.
   * - 37
     - Relative bounds on every device current and every device in the
       second simulation cannot hold for the start-up devices: MS2 is off
       (4e-13 A predicted, 5e-20 A simulated), MS3 sits in deep triode
       (gm 20 times apart), and MS1's gm differed by 2.1 times while its
       current agreed within 0.1 %.
     - Medium
     - Relative bounds hold for devices that carry bias or signal current.
       MS1 is held by its current, MS2 by an absolute leak bound from the
       supply budget, MS3 by the start-up node staying below MS2's
       threshold.
     - The operating-point comparison and the second simulation flag no
       start-up device on the present sizing, while a 10 % error planted
       in MS1's current is flagged.
     - ``icepole check oppoint`` holds MS1 by its current within 5 %, MS2 by
       a leak under 5 % of MS1's predicted current at the corner (the
       start-up branch's share of the supply budget is MS1's current, held
       to 5 %), and MS3 by the start-up node holding MS2's VGS under its
       simulated threshold. On the present sizing it flags none of them at
       any corner. ``tests/test_oppoint.py`` flags MS1 just past 5 %, a leak
       just past its bound and a start-up node just past the threshold, and
       passes each just inside.
   * - 38
     - A two-pole model loop never reaches -180 degrees, so the loop bench's
       ``gm_db`` had no hand value to be tested against.
     - Low
     - The bench tests use a three-pole model with a gain margin worked out
       by hand. Where the phase never reaches -180 degrees, ``gm_db`` is
       the attenuation at the top of the sweep, a lower bound, and a
       two-pole model tests that case.
     - Loop bench tests.
     - The loop bench's tests (``tests/test_benches.py``) use a three-pole
       model, a real pole and a complex pair at 42.5 MHz with a Q of 0.71,
       whose gain margin worked out in the test is 12.069 dB, and the bench
       reads 12.074 dB. A two-pole model, whose phase never reaches
       -180 degrees, reads 108.14 dB, its attenuation at 10 GHz, as the hand
       value does. A model whose loop gain never reaches 0 dB ends the run with
       an error, so ``signoff sim`` returns 1 and the rows have no value. The
       ``gain_margin`` row's text names the lower bound.

Cases from the input pair at its sized size
===========================================

The pair cell's generator was run at the size of the first sizing in a
scratch copy of the project and signed off alone.

.. list-table:: Cases of the pair at its sized size, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 39
     - The sizer drew each input device as 1290/1 um in 258 fingers of
       5 um. The ABBA over BAAB pattern needs a whole number of fingers in
       each of 2 x rows units, so 258 fingers cannot be drawn at any even
       row count, and the generator stopped.
     - High
     - The sizer sizes the pair in whole units of the layout's pattern
       (fingers a device a multiple of 2 x rows, rows chosen for a
       near-square cell) and records the row count, so the sizing,
       ``cells/`` and ``layout/params/`` agree without the netlist step
       rounding.
     - The netlist step's rebuild test. ``signoff run`` on the pair at its
       sized size.
     - In place. The sizer draws each device as 1280/1 um, 256 fingers in
       8 rows (a cell of 95.8 by 81.3 um), and records the rows in the
       sizing. ``tests/test_size.py`` holds the fingers to whole units for
       several areas, the row count to the most nearly square and
       1290 um2 at 1 um to a hand value of 256 fingers in 8 rows, and
       ``tests/test_netlist.py`` refuses a pair two fingers past whole
       units. The generator now also draws units of an odd finger count.
       Sign-off passes DRC, LVS and extraction of the pair at 7790.5 um2.
   * - 40
     - At 1280/1 um in 4 rows the pair passed at 9007 um2 with 1859 fF of
       wiring, about 300 fF of it on ``x2``, where Cc1 lands, and 135 fF
       between the inputs: about a quarter of the 1336 fF the stability
       model puts on ``x2`` at ``tt``, far above the plan's 20 fF a node.
     - High
     - The stability model takes the wiring of the drawn cells, per pair of
       nets, from the last extraction of each cell, when it predicts the
       block after extraction, and the layout step sizes with it.
     - Stability model with the pair's extracted wiring against the loop
       bench on the extracted netlist at ``ff_hot``.
     - Not yet built. The pair in 8 rows extracts 1813 fF of wiring in all
       (sign-off at this commit), and about 302 fF of it on ``x2`` in a
       trial run of the drawn sizes in a scratch copy. The stability model
       does not yet read extracted wiring.

Causes found by the hand check
==============================

``icepole check causes`` takes every prediction of the sizing to its bench
in steps of the model's inputs, from every device of the sizing simulated
alone at the bias of the operating-point bench, with its whole charge matrix
and its drain's terminal conductance. Besides findings 29 to 32 it found the
causes below. Each is now repaired, and its status names the run that
shows it (*Hand check*, Repaired causes).

.. list-table:: Causes found by the hand check
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - The tables' VDS points are 0.3 and 0.5 V, and between them ``gds``
       falls by about 12 times at the saturation edge. M7 and M8 sit at
       0.43 V, 54 mV above VDSAT at ``tt``, and M3 and M4 at 0.44 V, so the
       tables' ``gds`` is 34 and 25 % low at the same bias, which costs
       0.9 to 3.5 dB of the predicted DC gain at every corner.
     - High
     - VDS points between 0.3 and 0.5 V in the tables, or more room above
       VDSAT in the sizing.
     - ``icepole check causes``, the conductances step and the devices at
       the same bias.
     - Repaired at commit 1d31e18. The VDS grid has points at 0.4 and 0.65 V,
       and at VDS 0.45 V, L = 4 um and ``tt`` the tables' gm/gds at gm/ID 4
       moved from +30.7 % (nfet) and +41.9 % (pfet) of ngspice's to +10.6 % and
       +16.1 %. In the run at commit 249b617 the DC gain is within 1.1 dB of
       the bench at every corner. M3 and M4 still read a ``gds`` 21.3 % low at
       ``fs_cold`` at their simulated bias, the corner where the conductances
       step takes 1.2 dB.
   * - C2
     - The tables' mismatch coefficient is one 40-pair sample at each
       length, 19.32 mV um for the pfet at 1 um and 15.00 at 3.31 um, 10.08
       for the nfet at 8 um, while 400 pairs a length give 15.6 to
       18.6 (17.01 in all) and 11.2 to 11.8 (11.52 in all): the kit's
       threshold mismatch depends on W L alone. The offset sigma is
       predicted 5 to 9 % low by this alone.
     - Medium
     - One coefficient a kind from many pairs.
     - ``icepole check causes``, the pooled mismatch runs at ten seeds.
     - Repaired at commit 1d31e18. The tables hold one coefficient a kind,
       pooled over 100 pairs at each of the 14 lengths, 11.37 mV um for the nfet and 17.17 for
       the pfet against 11.60 and 16.97 from the kit. In the run at commit
       249b617 the coefficient pooled over ten seeds moves the offset
       prediction by about 0.3 %, so the remaining offset gap lies elsewhere
       (finding 33).
   * - C3
     - The stability model adds the MIM bottom plate and the wiring between
       the plates, which the schematic lacks, so its prediction of the
       schematic is 4 to 5 % low in unity-gain frequency and 1.0 to
       1.7 degrees low in phase margin.
     - Low
     - The prediction of the schematic without the layout's parasitics,
       and the prediction after extraction with them.
     - ``icepole check causes``, the sized step against the loop bench.
     - Repaired at commit 8eca26a. The stability model takes the schematic's
       passives by default, and ``loop_passives(..., drawn=True)`` adds the
       bottom plate and the plate coupling for a drawn block. In the run at
       commit 249b617 the unity-gain frequency is within 1.3 % and the phase
       margin within 0.52 degrees of the bench at every corner.
   * - C4
     - The tables' drain capacitance already holds part of the drain
       junction, which the model adds again from the areas (M2's drain to
       body 309 fF against 212 fF from ngspice at ``tt``), and the model
       takes the devices' capacitances as one between each pair of
       terminals where ngspice's charge matrix is not reciprocal. Together
       with the model's loop break at the gate of M1, these move the
       unity-gain frequency by about 1 MHz and the phase margin by up to
       2.3 degrees.
     - Medium
     - The tables' capacitances without the junction, and the model's
       capacitances and break held to a second simulation of a device.
     - ``icepole check causes``, the capacitances step.
     - Repaired at commits 1d31e18 and 8eca26a. The tables hold the whole
       charge block without the characterisation device's own junctions, the
       model stamps each device's whole charge matrix with its body row and
       column from zero sums, and the loop gain is taken by double injection at
       the bench's break between ``out`` and M1's gate. In the run at commit
       249b617 the capacitances step of ``icepole check causes`` moves the
       phase margin by at most 0.34 degrees and the unity-gain frequency by at
       most 0.2 %.

Cases from the repair of the model
==================================

The repair of the tables, the stability model and the sizer found two more
cases in the benches and the solver.

.. list-table:: Cases from the repair, fixes and covering tests
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 41
     - The offset bench read each mismatch sample from a DC operating point.
       Sample 35 of the sign-off's seeds at ``tt`` held a false solution,
       ``vbp`` at -4.30 V and ``rb`` at -6.98 V, with 246.6 mV of offset, where
       a supply ramp reaches 1.58 mV. One such sample puts the sigma of 40 far
       over the limit.
     - High
     - The offset bench reads each sample at the end of a 10 us supply ramp
       (``tran 20n 30u``), the state a power-up reaches.
     - Offset bench at every corner. Samples whose DC point is live, read both
       ways.
     - In place at commit 249b617 (``benches/offset.sp``). On samples 1 and 7
       the ramp and the DC point agree to the last printed digit, and the
       sign-off run at that commit reads 1.112 to 1.422 mV over the nine
       corners. The supply, PSRR and CMRR benches still start from a DC
       operating point without checking it, which ``signoff/pending`` lists as
       ``icepole:benches:false_operating_point``.
   * - 42
     - The sizer's operating-point solver swept the tail, fold, mirror-leg and
       floating-source nodes four fixed times. At ``ss_cold`` that left M5, M6,
       M9 and M10 12 to 15 % from the leg current that they carry in series
       with the sinks and the mirror, so the predicted currents of one leg
       disagreed among themselves.
     - Medium
     - The solver sweeps the amplifier's nodes until none moves by more than 10
       uV, at most 40 times, and stops with an error when they do not settle.
     - The sizing's currents along each leg. The operating-point comparison at
       every corner.
     - In place at commit 8eca26a. In the committed sizing M5, M6 and M9 carry
       the leg current within 0.1 % at ``ss_cold`` and M10 within 1.6 %, since
       its drain sits at ``gp`` while the solver takes ``y2`` equal to
       ``y1``. In the run at commit
       249b617 none of the four is beyond 5 % of the operating-point bench at
       any corner.
