Design review
=============

The plan for ``ook_pa`` was checked twice before design work started. The first
review found nine faults, most of them shown with short ngspice runs on the
kit's models, and the plan was changed for each (*Design review of the plan*,
sections 1 to 9). After the first rise-time PMOS study the plan was changed
again and the change was reviewed (*Design review of the plan*, "Review of the
change after the rise-time PMOS study", points 10 to 16). The tables below
keep track of what covers each fault as the block is built.

Three cells exist, and all three are drawn and clean in drc, lvs and pex with
rc extraction (section "Layout" below). ``pa_switch`` is in its third
revision, with the switch and driver stages 2 to 5 sized by ``pasizer size``
on the chain model.
``duty_loop`` and ``ook_pa`` follow the loop change below. ``pa_switch``
contains the NAND, the control stage (a degenerated NMOS driven by VCTRL and
a PMOS mirror whose output device is the rise-time PMOS), a five-stage driver
whose first stage is starved by the rise-time PMOS, M1 and M2 drawn with
fingers, and the cascode gate rppd and cap_cmim. Its schematic netlist is
rendered from a Jinja2 template through the one environment with
StrictUndefined, its layout is drawn through Magic, and ``signoff run`` checks
drc, lvs and pex with rc extraction in CI. Where a part is not built yet, the
table names the step of *onenodepasizer architecture*, section "Order of
work", that will bring it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 26 21

   * - No.
     - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reference PMOS in a shared n-well
     - With every bulk at VDD, body effect puts the three-quarter tap at 0.964 V
       to 0.969 V instead of 0.900 V, so the loop settles near 19.5% duty. Three
       devices then give 28.5%, and the three-PMOS fault would pass.
     - high
     - Each reference PMOS sits in its own n-well tied to its source, drawn as
       bulk = source in the schematic so that LVS holds it.
     - Reference tap study (``studies/reference_tap``): with each PMOS in its
       own well the lowest tap is 0.2500 VDDL and the top tap 0.7500 VDDL at
       all 18 conditions (tt, ss, ff; 0, 27, 85 C; VDDL 1.1 V and 1.2 V), and
       three PMOS give 0.3333. The loop now compares with the lowest tap
       (section "Loop change"). Mismatch was not run. The three-PMOS fault on
       the duty row comes with the duty bench (step 5).
   * - 2
     - Supply aggressor sets the duty open loop
     - The loop cannot act within the 10 ns half-period of the 50 MHz
       aggressor. With VCTRL held, the duty per period ran from 0% to 11% at
       1.15 V and from 32% to 39% at 1.25 V.
     - high
     - The NAND, the first two driver stages, the sense inverter and the loop
       run from VDDL, an RC-filtered copy of VDD. The VCTRL capacitor is tied
       to VDDL (to VSS since point 10, with the control stage) and the
       reference tap is filtered like the sense path. The
       filter time constant is raised by case 3 of the second review.
     - Supply study (``studies/supply``, on the netlists of commit 7f0c59a):
       open-loop duty per 10 mV of VDDL and of VDD at nine conditions, and the
       aggressor with VCTRL held. The committed filter misses the 3-point rule
       at ss (down by up to 6.26 points); 80 gates miss only at ss 0 C (3.03
       points), and the last stage on VDD alone takes 3.4 points peak to peak
       at ss. Listed as ``miss:supply_study:aggressor``. Step 6: supply bench,
       rows aggressor_duty_min and aggressor_duty_max.
   * - 3
     - Wrong PA operating point, M2 over 1.5 V
     - At 25% duty the drain swing is set by the switch (about 1.1 VDD).
       M1/M2 = 14/28 um into 780 ohm gave -2.3 dBm, and at 1.6 kohm M2 reached
       1.60 V at ff, 0 C and 1.25 V.
     - high
     - The tool solves the swing from Ron/RL and duty and holds the Vds bound at
       the worst case of point 9. The hand estimate is now M1 of 5 um to 7 um
       into 1.1 kohm to 1.5 kohm.
     - Step 2, ``pasizer size``: the swing is solved from the tables' Ron and
       the load, and ``tests/test_switch_check.py`` runs the sized M1/M2 with
       the tool's network in ngspice; with an ideal 25% gate pulse the model's
       swing is 1.28% and its Pout 2.61% above ngspice's (tolerance 5%), and
       driven by the last stage 2.42% and 4.93% above (section "Sizing tool"
       below). The sizes differ from the hand estimate. Steps 4 and 5: rows
       vds_tran, vds_supply and vds_ook.
   * - 4
     - Loop without a defined dominant pole
     - An RC of 10 ns to 20 ns against a 20 MHz amplifier pole leaves about
       10 degrees of phase margin at a loop gain near 50. At VCTRL = 0.44 V the
       input pair's tail node puts the pair in triode.
     - medium
     - The VCTRL capacitor is the dominant pole and the sense RC the second.
       The rise-time PMOS is sized for VCTRL between 0.65 V and 0.8 V.
     - Loop study (``studies/loop``): the VCTRL MIM is the dominant pole and the
       sense filter the second; phase margin 56.7, 63.2 and 63.6 degrees at tt 27 C, ss 0 C and
       ff 85 C (rule 45 degrees), from an AC run of the opened loop with the
       control gain from two transient runs. Power-up from the rails settles
       in 303 ns to 590 ns at all nine conditions, and in at most
       656 ns from the other rails at the three named ones. The first rise-time PMOS study found that no width keeps
       VCTRL inside 0.65 V to 0.8 V at every corner, which led to points 10
       and 11 below.
   * - 5
     - Hold switch did not hold
     - A PMOS at the sense inverter output cannot pass the low level, so the
       filter averaged 1.038 V instead of 0.924 V (about 43% duty). Holding
       only the filter node lets the amplifier gain turn frozen ripple and
       leakage into about 15 duty points at the next ON edge.
     - high
     - The PMOS is driven from an inverter on DATA and holds VCTRL on its
       capacitor, and a second switch holds the filter node. The hold error
       budget is 2 duty points over a 1 us OFF bit at ff 85 C, which is at
       least 11 mV on VCTRL at the gain of the control stage study below.
     - Hold study (``studies/hold``): over a 1 us OFF bit at ss 0 C and
       ff 85 C, at two DATA phases, VCTRL moves by +0.4 mV to +0.5 mV. The
       first five RF periods after restart deviate from the settled duty by
       +2.75 and +2.28 points at ss 0 C and by +0.52 and -0.86 points at
       ff 85 C (rule 2 points), and are back within 1 point after 0.3 ns to
       4.4 ns. The ss 0 C error comes from VDDL, which is 65 mV high at
       restart (point 17), not from VCTRL. Listed as
       ``miss:hold_study:restart``. tt was not run. Step 6: ook bench and the
       hold-switch fault.
   * - 6
     - CI time on two cores
     - 106 runs and about 54 us of simulated time on extracted netlists come to
       30 core-minutes at 30 ns/s, and 60 to 90 if extraction slows ngspice two
       to three times, before DRC, LVS and builds.
     - high
     - Short forms start near the settled state (about 30 us in total),
       extraction uses parasitics "c", and the step is bounded only in the
       measurement window.
     - Timing of ``.ci/run`` on two cores, repeated at each new bench. The time
       is given in the test section of the README.
   * - 7
     - Halving M1 cannot fail the efficiency row
     - The optimum is flat in W1, so halving M1 only moves global efficiency
       from about 49% to 42%, while Pout falls by 1.7 dB.
     - medium
     - No design change, because the flat optimum is what the sizing aims for
       and the design is not weakened to catch a fault. The fault has an entry
       on pout and one on efficiency, which is listed as a miss with its
       figure.
     - Not built yet. Step 4: the M1-halved fault entries on the tran rows.
   * - 8
     - Missing template variable passes the Vds rows
     - Jinja2's default Undefined renders a missing device list as an empty
       loop, so the bench prints a maximum Vds of 0 V and passes all three vds
       rows.
     - medium
     - StrictUndefined in the one Jinja2 environment. Each bench also prints
       its device count and voids the run on a mismatch, and the supply bench
       voids a run with under 90 mV of aggressor at VDD.
     - ``tests/test_templates.py`` renders each template with one variable
       removed, and every case must fail; the templates of ``duty_loop``,
       ``ook_pa`` and the loop studies' board are among them. The device count and aggressor
       guards come with the benches in steps 4 and 5.
   * - 9
     - Vds bound held at the nominal point
     - 30% duty, 1.25 V, ff, the ON-to-OFF ring and a start at the 43%
       maximum-duty rail together take M2 to 1.6 V to 1.7 V.
     - medium
     - The tool holds the bound at 30% duty, 1.25 V, each corner's Ron and
       threshold and the edge ring. VCTRL is clamped at 35% duty, short benches
       start near the settled state and the long forms keep the power-up case.
     - Step 2: ``pasizer size`` holds 1.5 V less a 5 mV rounding allowance
       at 30% duty and 1.25 V at each of nine corner-temperatures; the
       committed sizes peak at 1.495 V (tt and ff, 0 C). The ring at the edge
       is in the model as the harmonic ripple of the drain current, not as a
       separate transient. ``tests/test_switch_check.py`` checks that the
       model's Vds is not below ngspice's for the sized pair. Steps 4 and 5:
       the vds rows. Step 8: power-up case of the long ook bench in the
       crossings.

Second review
-------------

A second reading of the plan found three more cases. All three were found by
reading, and nothing was simulated for the first two, so their figures are hand
estimates. Case 3 was then simulated with the VDDL filter study.

.. list-table::
   :header-rows: 1
   :widths: 4 24 16 30 26

   * - No.
     - Case
     - What was run
     - Outcome
     - Where the rule lives
   * - 1
     - Short loop benches have no settling check. A sample with a 200 ns
       loop time constant and a true duty of 33% reads 27.6% at 80 ns from a
       near-settled start, so it passes the mismatch row.
     - Nothing. Hand estimate.
     - Every loop bench extends its run in 80 ns blocks until the mean duty of
       two successive blocks differs by under 0.2 points, and voids the run
       when it reaches a fixed block count first.
     - Not built yet. Recorded here for the duty and tran benches (step 4) and
       the supply and ook benches (step 5). The block count is chosen with each
       bench.
   * - 2
     - The ook bench has no set length after restart. Restart errors act at
       loop speed: VDDL rises about 60 mV during OFF when 60 uA stops flowing
       through 1 kohm, the reference tap rises 45 mV while the filter node is
       held, and the loop sees a false duty error near 4 points.
     - Nothing. Hand estimate.
     - The ook run continues at least 100 ns after DATA rises, and no less than
       the loop's settling time at that corner. The 10% band and the Vds
       measurement apply to all of it. The 60 mV step agrees with the drop of
       the VDDL filter study (61.8 mV, case rc20_typ).
     - Not built yet. ook bench (step 5).
   * - 3
     - The 20 ns VDDL filter passes about 24.5 mV peak to peak
       (100 mV x tanh(10 ns / (2 RC))) against the 10 mV ripple budget.
     - VDDL filter study, four ngspice runs (table below).
     - Only the 50 ns filter at typical passives meets 10 mV. RC must be at
       least 50 ns with best-case passives, and the filter's drop and MIM area
       must be budgeted from the total VDDL current before the driver is sized.
     - VDDL load and supply studies (``studies/vddl_load``, ``studies/supply``):
       the VDDL load is about 335 uA at tt 27 C, and the filter is an rppd of
       203.5 ohm into NMOS gate capacitance (12.6 fF/um2, 8.4 times MIM's), with
       a full-load drop of 68.2 mV at tt (rule 100 mV). A 50 ns filter was not
       kept; see point 2 and the loop change, point 17, for why the filter
       stays short.

The study figures below come from ``python3 studies/vddl_filter/run.py`` with
ngspice-45, which writes ``studies/vddl_filter/results.md``. The aggressor is
100 mV peak to peak at 50 MHz with 0.5 ns edges through the 5 ohm shared
resistance, and the filter is an rppd of w = 2 um and l = 7.7 um (1001 ohm
nominal at 260 ohm/sq, 1030 ohm from the simulated drop) with cap_cmim plates of
30 x 30 um. The 60 uA VDDL load is an assumption until the driver and loop are
sized.

.. list-table::
   :header-rows: 1

   * - Case
     - Passives
     - Plates
     - RC nominal (ns)
     - VDDL ripple (mV)
     - Hand figure (mV)
     - Drop (mV)
   * - rc20_typ
     - typical
     - 15
     - 20.3
     - 22.75
     - 24.10
     - 61.8
   * - rc20_bcs
     - best case
     - 15
     - 16.5
     - 27.72
     - 29.44
     - 55.8
   * - rc50_typ
     - typical
     - 37
     - 50.2
     - 9.37
     - 9.93
     - 61.8
   * - rc50_bcs
     - best case
     - 37
     - 40.7
     - 11.49
     - 12.24
     - 55.8

The typical 20 ns case is 5.6% under the hand figure at the nominal RC, and
2.9% under it with the resistance from the simulated drop, which includes the
rppd contact ends. At this resistance, 50 ns with best-case passives needs about
41,100 um^2 of MIM plate, which is more than the whole 200 x 200 um block. At
60 uA the plate area for that case falls in inverse proportion to the filter
drop, to about 20,600 um^2 at 120 mV, so the filter resistance, the VDDL current
and the area must be settled together.

First rise-time PMOS study
--------------------------

The width of the bare rise-time PMOS of the first revision was chosen with
``python3 studies/rise_pmos/run.py`` as it stood at commit 6c60722
(ngspice-45). That script and its ``results.md`` have since been replaced by the
control stage study below, and the figures in this section come from that
earlier run. It ran the ``pa_switch`` schematic with
VDD = VDDL = 1.2 V, DATA high, a 2.44 GHz RF_IN and the drain returned to VDD
through 200 ohm, and sweeps VCTRL in 25 mV steps, then in 5 mV steps around
25% duty, for five widths at tt, ss and ff, 27 C, and at ss and ff, 0 C and
85 C. An ideal 25% pulse in place of the cell reads 24.998%.

.. list-table:: VCTRL at 25% duty with the 12 um device
   :header-rows: 1

   * - Condition
     - tt 27 C
     - ss 27 C
     - ff 27 C
     - ss 0 C
     - ss 85 C
     - ff 0 C
     - ff 85 C
   * - VCTRL (V)
     - 0.727
     - 0.642
     - 0.805
     - 0.625
     - 0.686
     - 0.783
     - 0.854
   * - Duty points per 10 mV
     - 4.6
     - 6.9
     - 4.0
     - 6.6
     - 6.2
     - 4.2
     - 3.8

Two findings of this run bear on the loop (step 3):

- No width keeps VCTRL between 0.65 V and 0.8 V at all seven conditions. For
  every width, VCTRL at 25% spans about 0.23 V over the conditions, against a
  window of 0.15 V. The 12 um device has the largest least margin (54 mV outside
  the window, at ff 85 C) and is the one in ``design/ook_pa.json``. The loop
  amplifier's output range must cover 0.625 V to 0.854 V, or the driver must
  change.
- The duty falls by 3.8 to 6.9 points per 10 mV of VCTRL near 25%, and the
  pulse at G1 vanishes within about 50 mV above the 25% point. The plan's
  15 mV hold budget is therefore worth 6 to 10 duty points, more than the
  5 points from 25% to either limit of the duty rows. The hold error and the
  VCTRL-to-VDDL tracking error together must stay under about 7 mV, or the
  driver's gain from VCTRL to duty must be lowered.

These runs hold VDDL at 1.2 V and leave out the VDDL filter's drop, the loop
and any mismatch. They are schematic runs, not extracted ones.


Review of the change
--------------------

Points 10 to 16 of *Design review of the plan* came from the review of the
change after the first rise-time PMOS study (10 to 14) and from concept runs of
the whole loop (15 and 16). The second revision of ``pa_switch`` answers the
points that belong to the cell, and the control stage study below gives the
figures. Points that belong to the loop stay with step 3 (``duty_loop`` and
``ook_pa`` on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 26 21

   * - No.
     - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Degenerated rise-time PMOS needs VCTRL below the amplifier's floor
     - With 5 kohm in the source of the 12 um rise-time PMOS, VCTRL at 25% is
       0.484 V at ss 0 C and 35% needs 0 V, below an NMOS pair's floor of about
       0.35 V to 0.45 V plus margin.
     - high
     - The control stage is referenced to VSS. VCTRL drives an NMOS
       (4/0.5 um) over 5 kohm of rppd, and a PMOS mirror (8/0.13 um) copies its
       current into the rise-time PMOS. The duty now rises with VCTRL.
     - Control stage study: VCTRL at 25% lies between 0.582 V and 0.958 V over
       the 18 conditions, with at most 1.85 points per 10 mV. The span rule is
       not met: VCTRL from 20% to 30% leaves the saturation range of a
       five-transistor amplifier with 50 mV to spare at 13 of 18 conditions,
       by up to 195 mV at the low end (ff 85 C, 1.2 V) and 171 mV at the high
       end (ss 0 C, 1.1 V). Listed as ``miss:rise_study:span`` in
       ``signoff/pending``, with the analysis below.
   * - 11
     - PMOS hold switch cannot pass a low VCTRL
     - At 0.40 V to 0.48 V of VCTRL the hold switch's source-gate voltage is
       one to two decades below the current a PMOS needs at ss 0 C, so the
       VCTRL capacitor charges through hundreds of kohm.
     - high
     - The VSS-referenced stage puts VCTRL high where the PMOS threshold is
       high (ss, cold) and low where it is low (ff, hot).
     - Control stage study: VCTRL at 20% is at least 206 mV above the hold
       PMOS's constant-current threshold at every condition (least at ff 0 C,
       1.2 V). Loop study: the loop settles from the rails at ss 0 C with the
       PMOS hold switch in its own well on the VCTRL side (574 ns from the rails at ss 0 C, phase margin 63.2 degrees).
   * - 12
     - A voltage clamp on VCTRL cannot hold the duty to 35%
     - The VCTRL for 35% moves by several hundred millivolts between ss 0 C
       and ff 85 C, so a clamp that works at one corner does nothing at the
       other.
     - medium
     - The clamp acts on the duty, for example through a second comparison of
       the sense filter with a fixed fraction of VDDL.
     - Confirmed by the control stage study: VCTRL at 35% runs from 0.706 V
       (ff 85 C, 1.1 V) to 1.167 V (ss 0 C, 1.2 V). The clamp compares the filter
       with a third of VDDL from a second ladder (section "Loop change"). Loop
       and clamp studies: from the rails and with the filter node at the top the
       widest single pulse after the supply start is 27.5% to 28.6%. With VCTRL
       started at the top of its range the duty stays above 35% for about
       18 ns to 21 ns (45.09% at ff 85 C and 42.42% at tt 27 C in the clamp
       study), because the clamp reads the filter like the amplifier (point
       24). Listed as ``miss:clamp_study:powerup``.
   * - 13
     - Unheld reference tap gives a false error at restart
     - VDDL rises 55 mV to 100 mV when the driver stops in OFF, the tap follows
       three quarters of it while the filter node is held, and the loop sees 3
       to 6 duty points of false error.
     - medium
     - The tap is held with the filter node by a matched switch and capacitor
       on the same DATA edges, with matched time constants.
     - Hold study: the held tap (T) moves by +0.8 mV to +2.5 mV over the OFF
       bit while VDDL steps by 64 mV to 66 mV; the tap is buffered and held by
       an NMOS switch equal to the filter's. Step 6: ook bench.
   * - 14
     - Near-settled start without VDDL, and the CI time
     - The operating point starts VDDL about 55 mV above its loaded value,
       which at 1.5 to 2.5 points per 10 mV starts a short run 8 to 14 points
       off. About 88 short runs at 60 s each do not fit in 60 minutes on two
       cores.
     - medium
     - The start table holds VDDL, the tap, the filter node and VCTRL, each
       loop run checks its first block against the settling criterion, and the
       run budget is 30 s (90 s for ook).
     - The start table ``design/loop_start.csv`` (written by the loop study)
       holds VDDL, the tap, the filter node and VCTRL when settled at the nine
       conditions. The benches that start from it come in steps 5 and 6. The CI
       time on two cores is measured again with this step; the README gives
       the figure and its run.
   * - 15
     - Sense inverter misreads a narrow gate pulse
     - A small sense inverter read 8.3% for 24.3% at G1 at ss 0 C, and one four
       times wider still read 11.2% for 21.4%.
     - high
     - The sense path is sized so that the filter average agrees with the duty
       at G1 within 1 point at 20%, 25% and 30% at every condition, open loop.
     - Sense accuracy study (``studies/sense_accuracy``, at commit 7f0c59a):
       two inverters with the first at 10.8/7.2 um read within -0.79 to +0.88
       points of the duty at G1 at 20%, 25% and 30% at all nine conditions.
       The same sizes on the committed design were run once more outside the
       study's file with the same result. The wide first inverter loads G1, so
       G1 at 25% peaks at 0.970 V to 0.980 V at ss, under 0.9 VDD
       (``miss:sense_study:g1_swing``).
   * - 16
     - Three-stage taper passes a runt at ss 0 C
     - The 1:3:9 taper behind the slowed first stage peaked at 0.82 V for 21.4%
       duty at ss 0 C.
     - high
     - Five stages: the starved first stage, a second stage that turns the
       ramp into an edge, two sharpening stages and the last stage on VDD, G1
       in phase with RF_IN.
     - Control stage study: at 25% every G1 pulse reaches at least 1.14 V (ss
       at 1.1 V), against 1.08 V, at every condition. The lowest peak at 20%
       is 0.94 V (ss 0 C, 1.1 V) and at 30% 1.22 V; these two are reported, not
       judged by the study. With the last stage that ``pasizer size`` chose
       (4.87/9.74 um, from 2.7/5.4 um) the 20% peak at ss 0 C, 1.1 V fell from
       1.07 V; ``miss:sizing:gate_peak`` lists it against the sizing's own
       0.9 VDD bound (section "Sizing tool"). With the loop's 10.8/7.2 um
       first sense inverter on G1, the 25% peak at ss falls to 0.970 V to
       0.980 V (sense accuracy study, ``miss:sense_study:g1_swing``). With
       the third and fourth stages twice as wide, a 7.2/4.8 um sense inverter
       kept the swing but missed the sense rule at ss 0 C and 27 C at 20%,
       and the 10.8/7.2 um one still lost the swing.

Control stage study
-------------------

The sizes of the control stage were chosen with ``python3
studies/rise_pmos/run.py`` (ngspice-45), which writes
``studies/rise_pmos/results.md``. It runs the ``pa_switch`` schematic with
DATA high, a 2.44 GHz RF_IN, the drain returned to VDD through 200 ohm and G1
unloaded, at tt, ss and ff with their passives, at 0, 27 and 85 C, and with
VDDL at 1.1 V (loaded) and 1.2 V. VCTRL is swept in 20 mV steps from 0.40 V to
1.20 V and refined in 5 mV steps around 15%, 20%, 25%, 30% and 35%. Four
control stages were tried with the same driver: the control NMOS at 4 um or
8 um and the degeneration at about 3, 5 or 7 kohm. The amplifier range comes
from ``python3 studies/rise_pmos/headroom.py``, which writes
``studies/rise_pmos/headroom.md``: the saturation-edge output range of a
five-transistor amplifier (NMOS pair 1/1 um, PMOS mirror 2/1 um, 10 uA tail)
with its inputs at three quarters of VDDL. Of the three amplifier sizings run
there it has the widest range. The figures below are those of its run of
2026-12-23 (about 29 minutes on six workers) on the cell with the last driver
stage that ``pasizer size`` returned, 4.87/9.74 um; the earlier run with a
2.7/5.4 um last stage chose the same control stage.

.. list-table:: Chosen control stage (n4_r5k), figures from the study
   :header-rows: 1

   * - Condition
     - VCTRL at 20% (V)
     - VCTRL at 25% (V)
     - VCTRL at 30% (V)
     - Points per 10 mV at 25%
     - Amplifier range (V)
   * - tt 27 C, 1.1 V
     - 0.727
     - 0.753
     - 0.794
     - 1.54
     - 0.538 to 0.874
   * - tt 27 C, 1.2 V
     - 0.712
     - 0.757
     - 0.825
     - 0.88
     - 0.607 to 0.974
   * - ss 0 C, 1.1 V
     - 0.934
     - 0.958
     - 1.006
     - 1.59
     - 0.474 to 0.885
   * - ss 0 C, 1.2 V
     - 0.907
     - 0.944
     - 1.010
     - 1.04
     - 0.542 to 0.985
   * - ff 85 C, 1.1 V
     - 0.548
     - 0.582
     - 0.633
     - 1.18
     - 0.624 to 0.851
   * - ff 85 C, 1.2 V
     - 0.549
     - 0.597
     - 0.667
     - 0.86
     - 0.694 to 0.951

The chosen stage meets the gain, monotonic, full-swing and threshold rules at
all 18 conditions, and the gain at VDDL = VDD = 1.2 V is 0.88, 1.04 and 0.86
points per 10 mV at tt 27 C, ss 0 C and ff 85 C. It misses only the span rule.
The other three candidates miss it by more, and each misses the gain, the
threshold or the monotonic rule as well.

The span rule cannot be met by resizing this stage, for two reasons that add:

- The VCTRL a given duty needs moves with the control NMOS's gate-source
  voltage and with the starving current, and both rise at ss and at cold. At
  VDDL = 1.1 V, VCTRL at 25% is 0.376 V higher at ss 0 C than at ff 85 C. The
  control branch carries 61.5 uA there against 39.9 uA, so the rppd drop
  (286 and 234 ohm per square over 19.2 squares) accounts for 0.158 V and the
  NMOS's gate-source voltage for the other 0.22 V.
- The amplifier's floor is its inputs less an NMOS gate-source voltage, so it
  moves the other way: it is highest at ff 85 C, where VCTRL is lowest. With
  50 mV at each end the 18 windows only overlap from 0.744 V to 0.795 V.

A larger resistor lowers the gain but lifts the whole span (n4_r7k does not
reach 20% at ss 0 C, 1.1 V inside the sweep), and a smaller resistor or a wider NMOS lowers the
span but raises the gain and brings VCTRL at ff within 150 mV of the hold
PMOS's threshold. The loop amplifier of step 3 therefore needs an output range
of about 0.50 V to 1.06 V over both VDDL values, which a single NMOS-pair stage
with its inputs at 0.75 VDDL does not give. A second gain stage with a
common-source output, or a reference and sense path at a lower common mode,
are the two ways to look at first. In the assumed amplifier the diode-side pair
NMOS is itself at or past its saturation edge at the peak gain at most
conditions at 1.1 V (``headroom.md``, column m1), which the loop's own
amplifier must also avoid.

Below 20% the duty falls faster than at 25%, by up to about 3.6 points per
10 mV between 15% and 20% (ss 85 C, 1.1 V). These runs are schematic runs with ideal
supplies, no loop and no mismatch.

Sizing tool
-----------

Step 2 brought ``pasizer tables`` and ``pasizer size`` (README, section
"Sizing"). The committed design is the answer of ``pasizer size --pout -5dBm
--vdd 1.2 --freq 2.44GHz``, run on 2026-12-23 on the tables committed under
``tables/`` (7.9 s on this machine); ``tests/test_sizing.py`` runs the same
command and fails if its answer differs from ``design/ook_pa.json``. The
figures below are the model's, not a transient of the block.

.. list-table:: Sizes and predicted figures of the committed design
   :header-rows: 1

   * - Quantity
     - Value
   * - M1, M2 (L = 0.13 um)
     - 14.22 um in 9 fingers, 42.56 um in 28 fingers
   * - Last driver stage
     - NMOS 4.87 um, PMOS 9.74 um
   * - Drain load, network efficiency
     - 485 ohm, 85.1%
   * - Feed inductor, shunt C, series L, DC block
     - 24.27 nH, 0.515 pF, 11.99 nH, 2.692 pF (Q 40 and 200)
   * - Pout at ss 85 C, tt 27 C (25% duty)
     - -5.00 dBm, -2.84 dBm
   * - Drain efficiency, global efficiency (tt 27 C)
     - 48.3%, 34.6%
   * - Optimum duty (tt 27 C)
     - 35.4%
   * - H2 and H3 below the carrier at the load (tt 27 C)
     - 24.4 dB, 37.9 dB
   * - Largest Vds of M2 (30% duty, 1.25 V)
     - 1.495 V at tt 0 C and ff 0 C

What this run shows for the plan:

- The switch is 14.22/42.56 um into 485 ohm, not the hand estimate's 5 um to
  7 um into 1.1 kohm to 1.5 kohm (*onenodepasizer architecture*, section
  "The block"). The Vds bound is held where the swing is largest (30% duty,
  1.25 V, 0 C: 0.964 V at tt), while Pout is held where it is smallest (25%,
  1.2 V, ss 85 C), so the swing at the slow point is only about 0.60 V and the
  load must be low to give -5 dBm from it; a low load needs a wide switch to
  keep Ron/RL small. The match loses 14.9% at Q 40 and 200, with the feed
  inductor's branch through the 5 ohm shared resistance set to 5% of the load
  conductance, which the hand estimate left out.
- The model's optimum duty is 35.4%, above the 20% to 30% of the letter. The
  front end's VDDL power is a fixed figure measured at 25% duty (the control
  stage study) and the loop bias is an estimate of 15 uA, so the 302 uW they
  take at tt 27 C does not fall with the duty, and Pout rises with it faster
  than the drain loss. Whether ngspice agrees is the sizing study bench of
  step 7 (rows sizing_efficiency and sizing_optimum_duty, still pending).
- H2 at the load is 24.4 dB below the carrier with the two-element match,
  against the 35 dB of the stretch row h2. A second low-pass section or a
  series resonator would be needed to reach it; the row is judged by the tran
  bench of step 4 and stays pending until then.
- The Vds of the model is conservative: it takes the node between M1 and M2
  at VDD less a constant-current threshold, and the ngspice run of the sized
  pair leaves that node higher. ``tests/test_switch_check.py`` holds the
  model's peak between ngspice's and 0.1 V above it.
- The drive power of the last stage is 8.4% under the ngspice run of the same
  stage driving the sized pair (tolerance 15%), since the model leaves out the
  crowbar current; the 10-90% rise of G1 is 21.4% faster in the model and
  the fall 3.9% slower (tolerance 30%). With the last stage in place of the
  ideal pulse, the swing and Pout of the model taken at the run's duty are
  2.42% and 4.93% above ngspice's, close to the 5% tolerance of the test.

- The front end's VDDL current in the model is the control stage study's
  227.6 uA, measured with a last stage of 2.7/5.4 um, moved to the sized
  4.87/9.74 um by the change of the last stage's input capacitance. That step
  is 30.65 uA in the model against 37.25 uA in ngspice when a sharp-edged
  fourth stage drives each last stage (tolerance 30%). In the committed cell
  at tt 27 C, VDDL 1.1 V and VCTRL 0.74 V the model's 258.25 uA stands
  against 243.96 uA from the study's current check (tolerance 15%), 5.9%
  high. A likely cause, not measured apart, is the fourth stage's own crowbar
  current, fed by the slow third stage, which falls as its load grows and
  which the model leaves out.
- The G1 peak that the sizing holds at 20% duty at ss (0.9 VDD) is taken with
  an ideal input to the last stage, where the model gives 1.200 V. The whole
  committed chain, with the fourth stage on a loaded VDDL of 1.1 V, peaks at
  0.980 V at 20% at ss 0 C (``tests/test_rise_pmos_study.py``, interpolated
  between VCTRL points 5 mV apart), because the fourth stage, now at fanout
  two, does not pull the last stage's input to the rail within a narrow pulse.
  This is listed as ``miss:sizing:gate_peak``. The last stage changes again
  with the sense inverter of step 3 (sense accuracy study), and the model of
  the gate will then need the fourth stage's edge as well as the last one's.

These figures come from ``pytest tests/test_switch_check.py -s`` and
``pytest tests/test_rise_pmos_study.py -s -k front_end`` on the committed
design, 2026-12-23, ngspice-45. None of them includes layout
parasitics, the loop, or mismatch.

Loop change
-----------

The plan put the loop amplifier's NMOS pair at three quarters of VDDL. The
control stage study showed that such an amplifier cannot drive VCTRL over the
span the control stage needs (about 0.50 V to 1.06 V over the corners), and a
first transistor-level loop of that form (five-transistor amplifier, NMOS pair
4/1 um, inputs at 0.825 V) had a DC gain near 43 and a systematic error of
10 mV at ff 85 C, because its pair sat near the triode edge under the PMOS
diodes. The loop was therefore changed before it was sized:

- Two sense inverters copy G1 in phase, so the filter sits near the duty times
  VDDL, and the reference tap is the lowest node of the four-PMOS ladder, a
  quarter of VDDL. The three-PMOS fault then moves the tap to a third of VDDL.
- The amplifier has a PMOS input pair, in its own well tied to the common
  source, at about 0.28 V of common mode, and a symmetric output (NMOS diodes,
  one mirrored straight onto the output as a sink, the other through a PMOS
  mirror as a source). Its output swings to about 0.1 V of either rail.
- The tap is buffered by a five-transistor follower with a PMOS pair into an
  rppd and MIM equal to the sense filter's, because the ladder's output
  resistance runs from 0.1 Mohm at ff 85 C to 11 Mohm at ss 0 C (reference tap
  study). Equal MIMs across the ladder diodes carry a VDDL step to the taps.
- The filter node and the tap sit near a quarter of VDDL, where a PMOS with its
  gate at VSS does not conduct. They are held by two equal NMOS switches whose
  gates are DATA, and the VCTRL switch stays a PMOS driven from the inverter on
  DATA, in a well of its own on the VCTRL side.
- The clamp is a second ladder of three PMOS (a third of VDDL, 33.3% duty), a
  comparator with a PMOS pair, an inverter, and an NMOS current sink switched
  onto the amplifier output, on the amplifier side of the VCTRL switch.

The changed plan and the limits, and nothing else, were given to one reviewer,
who looked for faults at the corners and mode changes with short ngspice runs
of circuits of its own sizing (device sizes were not in the plan). The ten
findings, with what was done and the run that covers each, are below. The
figures in "Failing case" are the reviewer's, from its own decks.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 26 21

   * - No.
     - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - VDDL step at every OFF-to-ON edge
     - VDDL sits 55 mV to 100 mV higher in OFF. In the reviewer's stage at
       tt 27 C with VCTRL held, the duty read 31.1% 2 ns after DATA rose and
       26.7% after 40 ns, against 25.5% settled, with a 20 ns VDDL filter.
     - high
     - No change. The control stage of ``pa_switch`` has the rise-time
       mirror's gate decoupled to VDDL, so its open-loop duty moves far less
       with VDDL than the reviewer's stage, and the VDDL filter was kept short
       (2.6 ns at tt), so the step decays within about 4 ns.
     - Not met at ss 0 C. Hold study: VDDL steps by 64 mV to 66 mV during
       OFF, and the first RF periods after DATA rises read up to +2.75 points
       at ss 0 C (rule 2 points, ``miss:hold_study:restart``), back within
       1 point after 4.4 ns; at ff 85 C they stay within +0.52 and -0.86
       points. VDDL load study: the ON/OFF step at all nine conditions (on the
       netlists of commit 7f0c59a). The envelope rise itself is the ook
       bench's (step 6).
   * - 18
     - Amplifier output at a rail during OFF
     - With both inputs held, the amplifier output moves towards a rail,
       forward-biasing the VCTRL switch's well (18.6 nA at ff 85 C) and
       sharing its charge with VCTRL at restart (up to 20 mV on 2 pF).
     - medium
     - No change. The amplifier's DC gain is 18 to 42 (loop study), so
       a held error of a few mV moves the output by tens to a hundred mV, not
       to a rail, and the VCTRL MIM is 2.4 pF.
     - Hold study: VCTRL moves by +0.4 mV to +0.5 mV over the OFF bit at
       ss 0 C and ff 85 C, at both DATA phases.
   * - 19
     - Ladder too slow at ss 0 C
     - Diodes of 1/1 um carry about 1 nA at ss 0 C, and the tap is 18.7 mV
       off 50 ns after a VDDL step and 116 mV off 1 us after power-up with
       long gates.
     - medium
     - Not fixed. The ladder PMOS were changed from 2/1 um to 24/0.25 um for
       more current, but at VDDL = 1.12 V they carry 2.0 nA at ss 0 C (37 nA
       at tt 27 C, 0.95 uA at ff 85 C), and the tap's output resistance at
       ss 0 C rose from 11.2 to 13.7 Mohm (reference tap study), because a
       subthreshold diode's current and capacitance both grow with its width.
       MIMs across the diodes, tried to carry a VDDL step to the tap, slowed
       the power-up further (the capacitive division is off by the wells' own
       capacitance) and were taken out. A faster tap needs a ladder that does
       not run in subthreshold, which the four-PMOS reference of the plan
       does not allow.
     - Loop study, column T - VDDL/4: the tap is still settling at ss 0 C
       when the 1.5 us run ends, and the lock figure there includes it. Runs
       outside the committed studies, on ``duty_loop`` alone at ss 0 C with
       VDDL stepped to 1.122 V, left the tap 9.1 mV above a quarter of VDDL
       1 us after the step without the MIMs and 16.1 mV with them.
   * - 20
     - Three-PMOS fault lands on the clamp threshold
     - With three devices the tap moves to a third of VDDL, the clamp's own
       threshold. In the reviewer's behavioural loop the duty settles at 32.7%
       to 33.3%, but the first 80 ns block of a short run reads 28.9% and the
       run is voided.
     - medium
     - The fault's bench (step 5) starts from a start-table row of the patched
       copy or from power-up, and expects about 33% with the clamp engaged.
     - Not built yet (``unbuilt:fault:three_reference_pmos``). The reference
       tap study gives the three-PMOS taps: a third of VDDL at every condition.
   * - 21
     - Hold-switch fault may pass
     - With the filter and tap held, a missing VCTRL switch leaves the
       amplifier to integrate only the held ripple error, about 1.2 to 1.5
       points after 1 us, which passes the ook rise row at some DATA phases.
     - medium
     - The fault's entry (step 6) removes all three hold switches, or it is
       listed as a miss with its figure.
     - Not built yet (``unbuilt:fault:hold_switch_removed``).
   * - 22
     - OFF current and loop power
     - The control stage stays biased in OFF (29 uA to 57 uA in the reviewer's
       stage), and gate capacitance on VDDL leaks 0.24 nA/um2 at tt and up to
       2.2 nA/um2 at ff 85 C.
     - medium
     - No change. The OFF current row is a stretch row. The VDDL gates are
       1,000 um2 (10 gates of 10 x 10 um).
     - VDDL load study: gate leakage per 10 x 10 um gate, 5.2 nA (ss 0 C) to
       135 nA (ff 85 C). The OFF current itself is the ook bench's (step 6).
   * - 23
     - Sign of the monotonic rule
     - The plan says the duty falls with VCTRL, while the VSS-referenced stage
       raises it (the amplifier and clamp signs assume a rising duty).
     - medium
     - The rule reads "rises monotonically from 15% to 35%". The control
       stage study has checked the rising duty since the second revision of
       ``pa_switch``.
     - Control stage study, rule "duty rises monotonically with VCTRL".
   * - 24
     - Clamp at power-up
     - The clamp reads the same filtered node as the amplifier, so with VCTRL
       starting at the top of its range the duty stays above 35% for 44 ns to
       133 ns in the reviewer's model.
     - low
     - The clamp's switched sink was raised from 16/2 um to 64/1 um (about
       eight times the amplifier's largest output current), so VCTRL falls
       faster once the filter crosses the clamp tap. The filter lag remains.
     - Loop study and clamp study, starts with VCTRL at the top rail: largest
       single-period duty against 35%.
   * - 25
     - Stale shared-well figures and the VCTRL span
     - For the lowest tap in one shared well the reviewer gets 30.7% with four
       devices and 38.3% with three, so a shared-well clamp ladder would sit
       above 35%. The span of 0.50 V to 1.06 V passes the amplifier's top of
       about VDDL less 0.1 V.
     - low
     - Both ladders have a well per PMOS. The span is now set by the loop's
       own amplifier and checked by locking at every condition.
     - Reference tap study (ratios at all 18 conditions). Loop study (lock and
       VCTRL at all nine conditions).
   * - 26
     - Unequal leakage of the filter and tap switches
     - In OFF the filter switch has 0.275 V across it and the tap switch
       nearly none: 0.35 nA against 0.02 pA at ff 85 C, 0.7 mV on 0.5 pF in
       1 us.
     - low
     - The switches stay at the minimum length, 0.13 um, where they leak
       least.
     - Hold study: over the OFF bit F moves by -0.2 mV to +10.4 mV (the
       largest at ff 85 C with DATA falling after the RF edge) and T by
       +0.8 mV to +2.5 mV; the restart errors at ff 85 C stay within 1 point.

What the schematic shows
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are those of the loop, hold and clamp studies run on the
design of commit 36db2fd (``studies/*/results.md`` name the design file's hash
and commit), and of the sense accuracy, supply and VDDL load studies run on the
netlists of commit 7f0c59a, which had the first sense inverter at 1.8/1.2 um,
MIMs across the ladder diodes and a clamp sink of 16/2 um.

- Lock: the loop settles at 23.96% to 24.42% from the rails at all nine
  conditions, within 1 point of 25% except at ss 85 C (1.04 points low,
  ``miss:loop_study:lock``). The whole set sits about 0.7 points low, because
  the wide first sense inverter reads +0.3 to +0.9 points high at tt and ff.
- Phase margin 56.7 to 63.6 degrees, and settling within 656 ns of power-up.
- Reference tap within 0.005 of a quarter (and the top node of three quarters)
  of VDDL at every condition, and a third with three PMOS.
- Sense accuracy within 1 point at every condition, at the cost of the G1 swing
  at ss (``miss:sense_study:g1_swing``).
- Aggressor: not met at ss with VCTRL held and the committed VDDL filter
  (``miss:supply_study:aggressor``).
- Hold: VCTRL holds to 0.5 mV, but the restart error reaches 2.75 points at
  ss 0 C (``miss:hold_study:restart``).
- Clamp: met from the rails, missed with VCTRL started at its top rail
  (``miss:clamp_study:powerup``); the largest drain-source voltage is at most 1.283 V from 100 ns
  after an ideal supply step, and up to 1.626 V within it
  (``miss:clamp_study:supply_step``).
- VDDL drop 68.2 mV at tt (limit 100 mV) with 1,000 um2 of gate capacitance.

The VDDL current of the block with the wide sense inverter is 377 uA at
tt 27 C and 25% (sense accuracy study, candidate sense_x6), against the
258 uA of front end and 15 uA of loop bias that the sizing model budgets; the
sizing model was not updated in this step.

Layout
------

Step 4 drew ``duty_loop`` and ``ook_pa`` (README, section "Layout"). Three
faults of the netlists or of the drawing showed up in the first ``signoff run``
of the new cells and were fixed before the layout was committed (L1 to L3).
The first runs of the studies on the extracted cells found the fourth (L4),
which the layout reduces but does not remove.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 26 21

   * - No.
     - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 40 by 40 um VCTRL MIM cannot be drawn
     - The kit's Magic generator for cap_cmim draws no plate larger than
       30 um and clips a larger request, so lvs read the VCTRL capacitor as
       900 um2 against the schematic's 1,600 um2. That capacitor is the
       loop's dominant pole.
     - medium
     - The netlist writes a MIM larger than 30 um as equal units of at most
       30 um, repeated instances with no m= (VCTRL: four of 20 by 20 um). The
       loop, clamp and hold studies set every unit's inner node in their
       starts.
     - lvs of ``duty_loop`` and ``ook_pa`` in ``signoff run``;
       ``tests/test_loop_netlist.py`` (units at and just past 30 um)
   * - L2
     - Wide fingers break the Metal2 spacing
     - With full via columns, the generator's source and drain Metal2 of a
       wide finger ends 0.105 um from its own gate bar, against 0.21 um
       (M2.b); drc found 19 markers on the fingered devices of the loop, the
       64/1 um clamp sink in seven fingers among them.
     - low
     - Fingered devices other than the switch pair draw via columns over 90%
       of the finger, which leaves 0.5 um at 9.1 um fingers.
     - drc of ``duty_loop`` and ``ook_pa``; ``tests/test_layout.py``
   * - L3
     - A turned resistor shorted to its guard ring
     - The two filter rppd lie turned, one above the other. The upper one's
       end straps leave upwards across the side of its guard ring that carries
       the ring's vias, so both its ends met VSS on Metal2; lvs saw one rppd
       where the schematic has two, and the tap filter's ends on VSS.
     - high
     - The upper rppd of a turned pair carries its guard vias on the other
       side, which its straps do not cross.
     - lvs of ``duty_loop`` and ``ook_pa``; ``tests/test_loop_layout.py``
   * - L4
     - The wiring of the driver's front end slows the starved first stage
     - The layout of commit 84ff154 put 24.5 fF of wiring on the NAND output,
       15.8 fF on D1 and 13.6 fF on the rise-time PMOS drain RS, against
       about 5 fF of device load on each, because every device sat in its own
       guard ring and every net went through channels above the tallest
       device. On the extracted ``ook_pa`` G1 gave no pulse at any VCTRL at
       tt 27 C, so the loop could not lock (sense accuracy and loop studies,
       extracted runs). After the fix (layout of commit ff3fc53) the wiring is
       12.0 fF on NANDO, 9.0 fF on D1 and 8.8 fF on RS, and the extracted
       ``pa_switch`` alone reaches 25% at VCTRL 1.009 V against 0.769 V on
       the schematic at tt 27 C, 0.750 V against 0.610 V at ff 85 C, and not
       at all up to 1.10 V at ss 0 C (0.952 V on the schematic). With the
       wiring of the front-end nets scaled to a quarter, 25% comes at 0.688 V
       at tt 27 C.
     - high
     - Tracks packed over what lies under them, the NAND and the rise-time
       PMOS next to the first stage, the driver's devices in fingers of at
       most 4 um. Open: the front end is sized for the wiring it gets, which
       the chain model of the next step (*onenodepasizer architecture*,
       "The sizing tool") must take in; listed as
       ``miss:layout:driver_wiring``.
     - ``studies/driver_wiring/results.md`` (run on the layout of commit
       ff3fc53); the ``extracted.md`` of the loop studies
   * - L5
     - Wiring resistance in the VDDL path
     - On the extracted ``ook_pa`` of commit ff3fc53 the full-load VDDL drop
       is 112.0 mV at tt 27 C against 74.6 mV on the schematic, with the same
       369 uA, so about 100 ohm of wiring lies between VDD, the rppd and the
       VDDL label. The lower VDDL slows the starved stage further. With the
       chain-sized taper, which draws more from VDDL, the extracted block
       gives 1.4% at VCTRL 1.2 V against 44.7% on the schematic.
     - high
     - Open: the VDDL and VDD feeds of ``ook_pa`` need wide straps from the
       pins to the rppd and from the rppd to the driver (``miss:extracted:vddl_drop``,
       ``miss:layout:driver_wiring``).
     - ``studies/vddl_load/extracted.md``; the sizing bench of ``signoff
       run``


Review of the sizing model
--------------------------

Points 27 and 28 of *Design review of the plan* came from runs of the
committed schematic after step 3, made with decks of their own, and points 29
to 33 from a review of the changed plan. The sizing tool now integrates the
whole driver chain (README, section "Sizing"), and the sizing bench of
``signoff run`` compares it with ``ook_pa`` on the board.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 26 21

   * - No.
     - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The loop locks, but the M1 gate pulse loses the output power
     - Closed loop on the schematic: 24.0% to 24.4% at seven conditions, but
       G1 peaked at 1.113 V at tt and 0.953 V at ss 0 C, and the block gave
       -6.95 dBm and 15.3% global efficiency at tt 27 C against the model's
       -2.84 dBm and 34.6%. The model took the last stage's edge from an
       ideal input and left out the sense path on G1.
     - high
     - ``pasizer/chain.py`` integrates G1 in time through the NAND, the
       starved first stage at the control current, every stage and both sense
       inverters, at the loaded VDDL, and the model's gate waveform, drive
       power and VDDL power come from it. P_loop is read from operating points
       of the committed cells (``pasizer power``: 31.1 uA at tt 27 C, against
       the earlier allowance of 15 uA).
     - ``tests/test_chain.py``: the committed ``pa_switch`` at the model's 25%
       point at tt 27 C, G1 peak 1.168 V against 1.154 V in ngspice, 10-90%
       rise 60.7 ps against 60.4 ps and fall 63.6 ps against 61.3 ps, duty
       25.01% against 24.57%. Pout and efficiency of the block stay open until
       the tran bench runs.
   * - 28
     - The model is optimistic at small duty, and 45% cannot be forced
     - ``pa_switch`` alone with VCTRL held: the model 98% high at 15% and 29%
       at 20%; the duty tops out at 41.3% at tt.
     - high
     - The chain model, the sizing bench (``benches/``), and a forced range
       of 15% to 45% at tt as a rule of ``pasizer size``.
     - Sizing bench on the schematic (``signoff sim signoff/ook_pa.toml
       sizing --corner tt --schematic``): 15.66% to 44.73% reached, model
       within 6.06% of ngspice, optimum 1.28 points off. On the extracted
       block the duty reaches only 1.4% at VCTRL 1.2 V (L4), so both rows
       stay open. The model's forced range at tt is 4.6% to 46.2%.
   * - 29
     - A peak rule on G1 passes the block that fails at tt
     - The block of point 27 peaks above 0.9 VDD at tt and still loses 4 dB,
       3 dB of it to the pulse's shape.
     - high
     - ``pasizer size`` holds G1 above 0.9 VDD for two thirds of its width at
       VDD/2 from 20% to 30% at every corner, with the sense load, in place of
       the peak rule.
     - ``tests/test_sizing.py`` (the rule at and just under two thirds).
       Not met: the sized chain never stays above 0.9 VDD at 20% at ss in the
       model (``miss:sizing:share``), and peaks at 1.057 V in ngspice at ss
       0 C (``miss:sizing:gate_peak``).
   * - 30
     - The OFF-to-ON VDDL step fails the OOK rise at ss 0 C
     - VDDL 65.5 mV high at restart, envelope 1.46 times its settled value,
       a rise of 6.15 ns against 5 ns.
     - high
     - ``pasizer size`` holds the envelope's move at 25% to 1.5% per 10 mV of
       VDDL at every corner, with VCTRL held.
     - ``tests/test_sizing.py`` (the rule just past 1.5%). Not met: 62.6% per
       10 mV at ss 0 C in the model, about 2.4% at tt
       (``miss:sizing:envelope``). The ook bench, which judges the rise
       itself, is not written yet (``ook_pa:spec:ook_rise``).
   * - 31
     - The near-settled start check voids the three-PMOS fault
     - A first-block check against the start table voids the run of the
       faulted design (28.09% then 31.89% against 24.28%), and signoff counts
       a void as no catch.
     - high
     - The duty bench judges settling on its own blocks and voids only at its
       block limit; a separate test holds the table on the nominal design.
     - Open: the duty bench and the fault are not built
       (``ook_pa:spec:duty_mismatch``, ``unbuilt:fault:three_reference_pmos``).
   * - 32
     - A larger step outside the window moves the lock point
     - With a 10 ps bound VCTRL ends 2.7 mV lower, with 20 ps 7.5 mV lower and
       the first block 0.43 points off.
     - medium
     - One bound of T/100 in every block of a loop run.
     - The sizing bench holds 4.0984 ps in every block. The loop benches are
       not built yet.
   * - 33
     - The CI budget does not close on two cores
     - The plan's run list came to 65 to 69 minutes on two cores before
       extraction, DRC, LVS and pytest.
     - high
     - The run list is rebuilt from one timed extracted run of each bench as
       the benches come, with 15% to spare.
     - One run of ``.ci/run`` on two cores at commit bbe4a75: 361 s, of
       which the sizing bench on the extracted ``ook_pa`` took 198 s (README,
       section Tests). The tran, duty, supply and ook benches are not timed
       yet.
   * - 34
     - Failed rows listed as unmeasured
     - Closed loop, commit 6660739: the extracted block gives no G1 pulse; the
       schematic misses efficiency at tt, and Pout, efficiency, aggressor and
       OOK rise at ss.
     - medium
     - Each row states its failure.
     - ``signoff/pending``
