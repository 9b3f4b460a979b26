Design review table
===================

This table carries each finding of the design review of the driver plan, the
cases of the second review, the findings made while the presynapse was
simulated, those of the review of the landed presynapse on a clean clone,
those made while the gm/ID tables were swept, those of the reworks of the
presynapse's mismatch and layout, those made while the charge model was
built, those made while the buffer was simulated, those of the review of the
landed buffer at the crossings, those of the review of the pending list and
the tables' range, those of the plan review of the buffer's pulse-time
setting and that of the review of the presynapse and buffer joined to the
track. Each row names the test or
run that covers it, or the row of signoff/pending that stands for it until
that run exists. Row numbers of the specification are those of
spec/driver.yaml.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The hold node was budgeted as C_syn alone. The buffer input device and
       the junctions on VSYN add 0.1 to 0.2 pF, so tau and Q came out up to
       2.5 times the model.
     - binding rows 1 and 2
     - C_vsyn counts every capacitance on VSYN. The presyn bench loads VSYN
       with a kit NMOS of the buffer's input size, and the leak current is set
       so that tau stays at or below 1.5 us.
     - Row presyn_tau of the presyn bench at all nine corners, and the
       charge model of ``retab estimate presyn`` (doc/models.rst), whose
       C_vsyn and Q tests/test_presyn_model.py holds within 10% of the presyn
       bench, at tt_27, ss_85 and ff_m40 in CI and at all nine corners with
       ``--all-corners``. The spike bench stands in signoff/pending as
       retab:bench:spike.
   * - 2
     - The first pulse after an idle spell at ss, -40 C, cap wcs, must move
       0.6 pF by 0.70 V, so a 200 ns pulse gave a charge 26 to 60% low. The
       planned bench measured only a pulse inside a train.
     - binding row 2
     - Start boost on the sink. The bench measures the first pulse after the
       idle operating point and a pulse 10 us later, and the row takes the
       worse.
     - Row presyn_pulse_width at all nine corners for the presynapse share.
       The driver row is driver:spec:pulse_width.
   * - 3
     - The track cannot settle to n*U_T/10 within 100 ns, so 9 to 16% of the
       charge was lost, and the loss grew with temperature.
     - binding row 1 margin
     - The loss L_t is modelled, and every buffer bias is PTAT.
     - retab:bench:spike, run against the same deck with an ideal follower.
   * - 4
     - Halving C_syn cannot fail row 1 or row 6, which are ratios.
     - breaks sign-off
     - The lock holds row 1 also as a window of 200 to 400 fC, and the fault
       is aimed at the window.
     - Fault hold_capacitor_halved against presyn_charge_window. The entry
       against spec:charge_window is retab:fault:hold_capacitor_halved_window.
   * - 5
     - A quarter of the buffer input pair width cannot fail the noise row,
       since the pair runs in weak inversion.
     - breaks sign-off
     - The noise entry is kept and its miss is listed. A second entry aims the
       patch at the buffer offset row.
     - Faults buffer_quarter_width against buffer_noise, which it does not
       catch (driver:faults:buffer_quarter_width with both figures, row
       9.6), and buffer_quarter_width_offset against buffer_offset, which it
       catches.
   * - 6
     - A sink that stops while the hold gate still conducts lets VSYN rise by
       about 4 mV for 1 ns of skew.
     - binding rows 1 and 6
     - The phase generator opens the hold gate on the input inverter and
       steers the sink into the dummy diode only after a current-starved
       delay.
     - Row presyn_hold_step (VSYN step within 2 mV) at all nine corners.
   * - 7
     - CI ran past 60 minutes on two cores.
     - breaks CI
     - One deck measures several rows, with both widths through alterparam,
       and CI prints the time of each group and its ten slowest tests. The
       model tests run at the corners that their checks need (doc/models.rst,
       Tests).
     - The CI budget section of README.md, from a timed run.
   * - 8
     - The noise budget counted one transistor of the buffer.
     - binding row 4 margin
     - The noise equation sums the pair, the loads, the class-AB control and
       flicker, and the loads run in strong inversion.
     - The noise model of ``retab estimate buffer`` against .noise at tt_27
       and tt_85 within 1.5 (tests/test_buffer_model.py), and row
       buffer_noise on the schematic, driver:spec:buffer_noise until the
       layout exists.
   * - 9
     - At the decay start both input pairs conduct, the input gm doubles and
       the phase margin falls to about 46 degrees.
     - stretch row phase margin
     - gm control over VDD - 0.8 V to VDD - 0.2 V, and the loop bench runs at
       the decay start.
     - Rows buffer_stability_light and buffer_stability_full of
       benches/buffer_loop.sp, whose VSYN sits at VDD - V_SG(I_peak) from a
       kit M_in diode, hold at least 46.2 and 52.3 degrees at the nine
       corners on the schematic (``make buffer``). Row buffer_gm_control
       holds the input gm within 1.4% over the range. The driver's stretch
       row with the extracted row stays retab:stretch:phase_margin, with
       retab:bench:loop.
   * - 10
     - A pair of 100 um2 NMOS input devices gives 1.03 to 1.29 mV of offset
       with the loads, so a 40-sample sigma exceeds the 1.0 mV row with a
       probability of 0.57 or more.
     - binding offset row
     - NMOS input devices of 300 um2 each and loads for at most 0.4 mV. By
       hand the pair gives 0.572 mV and the loads 0.363 mV, 0.677 mV in all
       at tt_27.
     - Row buffer_offset, 0.675 mV over signoff's 40 samples on the
       schematic, and the offset model of ``retab estimate buffer`` against
       40 fresh samples. tests/test_buffer_model.py holds the 300 um2 and
       0.4 mV bounds on the sizing file.
   * - 11
     - The follower lags the rising VSYN by tau_cl times its slope, which
       raises the charge by some 14%.
     - binding window of row 1
     - The charge model carries the lag factor, with tau_cl from the
       buffer's loop model at quiescent bias into the full load at each
       corner.
     - ``retab estimate presyn`` (doc/models_presyn.rst), whose tau_cl the
       loop model of ``retab estimate buffer`` gives, held against the loop
       bench by tests/test_buffer_model.py, and the spike bench,
       retab:bench:spike.
   * - 12
     - Between spikes the track sits at the buffer's highest output, where a
       kit M_in conducts 2.3 nA at ff_85 if that output is 0.2 V below VDD,
       and the deck subtracts the idle current.
     - breaks sign-off (an unjudged error)
     - A project row holds the idle current of synapse 1 without
       subtraction to at most 0.3 nA. The static bench prints the buffer's
       output and the current of a kit M_in on it with the input at VDD.
     - retab:row:synapse_idle until the spike bench exists, and
       benches/static.sp (row 9.7).
   * - 13
     - With a 126 ns closed-loop time constant BUF has not settled at the
       falling edge of a 200 ns pulse, which moves row 2.
     - binding row 2 margin
     - While IN is high part of the Miller capacitance is switched out and
       the fold and output stages are boosted, with the tail unchanged
       (rows 21 and 22).
     - Row buffer_settling of benches/step.sp is not met, 33 to 390 mV at
       180 ns over the nine corners, and stands in signoff/pending with the
       analysis of doc/buffer.rst (Settling inside the pulse). The spike
       deck's BUF error at the falling edge is retab:row:buffer_error.
   * - 14
     - The noise budget took one device at 0.5 uA. At 0.25 uA per device the
       pair gives 56 nV/rtHz at 27 C, and the total is 110 to 130 uVrms at
       85 C.
     - binding row 4 margin
     - The noise model takes each device at its own current. The summing
       loads run in strong inversion and the cascode gates are held by cmim
       units (row 9.2).
     - The noise model against .noise at tt_27 and tt_85 within 1.5
       (tests/test_buffer_model.py), and row buffer_noise, 81.1 to
       94.3 uVrms on the schematic.

Findings of the plan review of the pulse-time setting
-----------------------------------------------------

Rows 21, 22 and 30 of the plan review concern the boost of the landed buffer
and its step from the idle state. The figures come from ``make buffer`` and
from the runs that doc/buffer.rst names (Settling inside the pulse).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 21
     - The boost switched the input pair's tail and ended about 100 ns after
       the hold gate opened, so the channel charge of the input device moved
       the floating VSYN by about 25 mV.
     - binding rows 1 and 2
     - The tail is never switched. While IN is high the switched Miller
       capacitors leave the summing nodes and only the fold and output
       stages are boosted. The current switch took its gate from the
       boosted class-AB stack, so its drain and with it the tail current
       moved when the boost ended. It has a stack of its own now, which
       took the hold step of a 2 us pulse at tt_27 with the output boost
       alone from -1.71 to -0.22 mV.
     - Row buffer_hold_step of benches/hold.sp is not met, -2.9 to
       -19.6 mV after a 200 ns pulse over the nine corners, since BUF has
       not settled at the edge (row 13), and -2.3 to -4.4 mV after a 2 us
       pulse, most of it from the end of the fold boost. It stands in
       signoff/pending. The driver's 2 mV row on the spike deck is
       retab:row:hold_step_driver.
   * - 22
     - VSYN is still relaxing at the falling edge, so BUF within 0.5 mV of
       it needs a closed-loop time constant of 12.5 ns, about 13 MHz, while
       IN is high.
     - project's BUF row, which guards row 2
     - The pulse-time crossover is raised by switching Miller capacitance
       out and is checked for 45 degrees at 0.1 pF. The crossover that keeps
       45 degrees is 3.4 to 4.2 MHz, bounded by the 300 um2 input pair
       (right-half-plane zero of its gate-drain overlap near 18 MHz) and by
       the fold-sink mirror. The 0.5 mV limit stays.
     - Row buffer_stability_light, met at 46.2 degrees at least. Row
       buffer_settling, not met, and retab:row:buffer_error, both in
       signoff/pending.
   * - 30
     - BUF also carries the gate of the 300 um2 feedback device, and the
       landed cell waited about 200 ns before BUF moved, since the idle
       state left GATE_P at the rail.
     - serious
     - An output current limit holds GATE_P near its level at idle, and the
       wait is gone. BUF then idles 10.5 to 14.0 mV below VDD, where a kit
       M_in conducts at most 0.062 nA. The slew at the constant tail over
       the remaining Miller capacitance takes 140 to 400 ns for the 0.7 V
       step, and no sizing inside buffer_static and the offset row brings
       the step within 0.5 mV at 180 ns (seven recorded attempts).
     - Row buffer_settling and the attempts table of doc/buffer.rst. The
       plan must give the buffer a larger static budget or an input pair
       whose offset is met by other means than area.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 2.1
     - The charge window was applied only to the second pulse, so a first
       pulse after idle that is outside the window, or an error common to both
       widths of that pulse, was reported by no row.
     - binding row 1
     - The presyn bench prints charge_first_fc at both widths beside
       charge_fc, and the project holds it to 200 to 400 fC at all nine
       corners. charge_fc stays the figure of the Monte Carlo row.
     - Row presyn_first_charge_window. The same row on the spike bench is
       retab:row:first_charge_window.

Findings made while simulating the presynapse
---------------------------------------------

The figures below come from runs of benches/presyn.sp by
``signoff sim signoff/driver.toml presyn`` on earlier versions of
templates/retab_presyn.sp.j2 and retab/layout/presyn.py, before the fixes
named. Runs marked schematic used ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 3.1
     - The sink and the start boost were switched on at the start of each
       pulse and took their gate from the 100 nA reference. Each turn-on
       pulled the gate node down by about 60 mV, and it recovered over about
       1 us, so a 200 ns pulse was 31% low at tt_27 (schematic).
     - binding row 2
     - The sink runs at all times and is steered between D and the dummy
       diode, so no device on the reference switches. The boost and the
       delay stages take no current from the reference.
     - Row presyn_pulse_width at all nine corners.
   * - 3.2
     - The fall of VSYN during the pulse coupled through the gate-drain
       overlap of the leak devices into the 10 nA leak reference, which
       recovered over about 2 us. The first pulse at ff_m40 then changed by
       8.2% between the two widths (schematic).
     - binding row 2
     - A 1 pF cmim from ILEAK to VDD holds the leak gate, so the disturbance
       is small and nearly the same for both widths.
     - Row presyn_pulse_width at all nine corners.
   * - 3.3
     - A version that sampled the sink's gate bias onto cmim capacitors met
       every row on the schematic but gave 1,100 to 9,000 fC after
       extraction. The channel router ran logic tracks beside the sampled
       nodes and VSYN for up to 175 um, with up to 27 fF of coupling, and
       1 fF from a 3.3 V logic net moves VSYN by about 11 mV.
     - binding rows 1 and 2
     - The sampling was dropped (3.1), and the layout generator gives every
       sensitive net its own lane between supply lanes, away from the logic.
     - Rows of the presyn bench on the extracted layout, and
       tests/test_layout.py for the shield lanes.
   * - 3.4
     - The trapezoidal rule rang on the replica synapse's drain current
       while the track ramped, by about 20 nA from step to step, so a current
       read at one time point gave tau values that differed by 40% between
       the two widths, and a negative current at ss_m40 stopped the run.
     - bench error
     - The bench runs with Gear integration, and tau is taken from currents
       averaged over 40 ns.
     - tests/test_presyn_bench.py against a stand-in cell with hand values.
   * - 3.5
     - The plan holds I_charge to the pulse. With the sink running at all
       times, the presynapse draws 1.04 uA with IN low at tt_27 (extracted),
       which brings the planned static current of the driver from 3.8 uA to
       about 4.8 uA against the 5 uA of row 5.
     - binding row 5 margin
     - I_charge is cut to 1 uA with k_out of 1/3, so I_peak stays near
       330 nA. The buffer must come in at or under its planned 3.0 uA.
     - driver:spec:static_current, which needs the spike bench.
   * - 3.6
     - At 1 uA the sink settles D and VSYN with tau_s = C*n*U_T/I_charge,
       about 27 ns at ss_m40 with 0.85 pF, which left a 200 ns pulse 46% off
       after extraction.
     - binding row 2
     - C_syn is cut to two 6.5 um cmim units and the boost to two long
       devices. C_syn is then about half of C_vsyn, not the two thirds of the
       plan, so the buffer input device and the wiring carry a larger share
       of the charge.
     - Row presyn_pulse_width at all nine corners. The spread of the charge
       over corners is printed by the presyn bench rows.
   * - 3.7
     - The charge is proportional to I_charge, which a 10 to 1 mirror takes
       from a 2 um2 reference device. By hand, its threshold mismatch of about
       5 mV gives about 7% of charge, a term the Monte Carlo budget of row 6
       does not list.
     - binding row 6 margin
     - Fixed by 6.1.
     - Row presyn_charge_mismatch, and driver:spec:charge_mismatch, which
       needs the spike bench.
   * - 3.8
     - After extraction, the steering edge kicked the common node of the two
       steering switches up to 3.65 V, and through the overlap capacitances of
       the cascode and the sink it moved IREF and REF_LOW. REF_LOW was still
       1.5 mV low at the end of a 200 ns pulse, and the rows gave 4.1 to 4.4%
       between the widths.
     - binding row 2
     - A cmim, tail_capacitor, holds the common node, whose level does not
       change between the two steering states.
     - Row presyn_pulse_width at all nine corners.
   * - 3.9
     - The bounding box of the presynapse layout is 15,542 um2, 78% of the
       stretch area of the whole driver. The generator draws one PMOS and one
       NMOS row with wide shield lanes and puts every cmim beside the rows.
     - stretch row area
     - Not fixed yet. The rows can be folded, and the cmim units, which are
       drawn in Metal5 and TopMetal1, can sit over devices where no Metal5
       wire runs.
     - retab:stretch:area.

Findings of the clean-clone review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 4.1
     - ``make check`` exited 0 whatever failed, because each recipe line of
       the check target ended in ``echo``. A failing test, or a sign-off that
       ended in SIGNOFF FAIL, still let CI pass. ``make -j2 signoff`` could
       start the sign-off before the layout was drawn.
     - breaks CI
     - Each group of the check target records its status, every group still
       runs and prints its time, and the target fails at the end if any group
       failed. The recipes run under ``bash -o pipefail``, the sign-off group
       fails unless the run's last line is SIGNOFF PASS or SIGNOFF OPEN, and
       the sign-off target starts its run only after the builds.
     - tests/test_gate.py, which drives a copy of the Makefile with stand-ins
       for each group: a failing build, a failing test, and a sign-off that
       ends in FAIL, ERROR, PARTIAL or no verdict each fail ``make check``,
       and ``make -j2 signoff`` waits for a slow layout. From scratch clones,
       ``.ci/run`` exited 2 with a test that asserts False and with a
       stand-in ``signoff`` that prints SIGNOFF FAIL and exits 1 (runs of
       2026-12-22).
   * - 4.2
     - ``make views`` rewrote views/retab_presyn.spice before the rebuilt check
       compared it, so a sizing change without a re-rendered view passed
       sign-off.
     - breaks sign-off
     - CI builds into build/ only, and ``make views``, which a designer runs
       and commits, is the one command that writes views/. The layout is drawn
       from the sizing file, as is the netlist in build/views/.
     - Fault stale_view, which widens the hold capacitor in the sizing file,
       builds into build/ alone and must fail the rebuilt check in every
       sign-off run. In a scratch clone, the hold capacitor narrowed to 6 um
       in design/driver.yaml and built by ``make builds`` failed
       ``signoff run signoff/driver.toml --only rebuilt`` (run of
       2026-12-22).
   * - 4.3
     - The kit's PCell library writes each preprocessed PCell module to the
       shared temporary folder and deletes it after the import. Two layout
       builds at once, as in the parallel fault runs of the sign-off, deleted
       each other's files, and the stale_view fault's build failed in one of
       three clean-clone runs.
     - breaks CI
     - The layout generator imports the library with a temporary folder of
       its own.
     - tests/test_layout.py, which builds the layout beside a folder that
       stands where another build's module would be written.

Findings made while sweeping the gm/ID tables
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 5.1
     - PSP reports cgg, cgs, cgd, cgb and cdd without the overlap and junction
       terms. At tt_27 the reported cgg of a 5 x 1.1 um NMOS at VGS = 0.3 V
       and VDS = 1 V was 5.76 fF against 9.91 fF from an AC run of the same
       device (scratch run of 2026-12-23). A C_vsyn model built on the
       reported figures would miss the hold gate and the buffer input load.
     - breaks the charge model
     - The tables add cgsol, cgdol, the gate-to-bulk overlap lp_cgbov and the
       drain junction cjd to the intrinsic terms.
     - tests/test_tables.py, which compares cgg, cgs, cgd, cgb and cdd with
       AC runs of a device driven at one terminal at a time, at every point.
   * - 5.2
     - ID/W of the kit's models depends on the finger width. At L = 1.1 um
       and VGS = 0.6 V a 1 um finger carries 1.531 times the ID/W of a 5 um
       finger (doc/tables.rst), so a table per unit width at one finger width
       cannot size another.
     - breaks sizing
     - The finger width is an axis of the tables, and a device is looked up
       at W/ng.
     - tests/test_tables.py at finger widths between grid points, against
       devices simulated directly.
   * - 5.3
     - Interpolated on a straight line in log L, ID/W missed by up to 2.2% at
       the PMOS accuracy points (doc/tables.rst).
     - breaks the 2% accuracy
     - A four-point Lagrange polynomial in log L, which holds those points
       within 0.4%.
     - tests/test_tables.py at lengths between grid points.
   * - 5.4
     - The flicker density of long devices in weak inversion falls below
       1e-42 A2/Hz, under the range of float32. Stored as float32 it came
       back 330% off for a 7.7 x 8 um PMOS in weak inversion (scratch run of
       2026-12-23 on an earlier grid).
     - wrong figure
     - A quantity that is positive everywhere is stored as its logarithm.
     - test_tiny_densities_survive_storage, and the probe point of that
       device in tests/test_tables.py, whose sfl holds within 5%.

Findings of the presynapse mismatch rework
------------------------------------------

The runs named below are ``signoff run signoff/driver.toml`` of
doc/presyn_results.rst (default seeds), ``signoff sim signoff/driver.toml
presyn --corner tt_27 --seed 9090`` (seed 9090) and ``make crossings``
(doc/presyn_crossings.rst), all on the extracted layout of commit db32b56.
Figures of earlier versions come from ``signoff sim`` runs of those versions.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 6.1
     - The 10 to 1 sink copied a 1 x 2 um reference in moderate inversion, so
       the charge of the presynapse alone had a sigma over mean of 9.9% and
       12.7% in two draws of 40 samples at review, with a correlation of 0.95
       to the static current.
     - binding row 6
     - The reference and the sink are equal 0.5 x 20 um units in strong
       inversion, the reference at the centroid of eight sink units with a
       dummy at each end. The hand estimate is 3.55% (doc/presyn.rst).
     - Row presyn_charge_mismatch, 40 samples at tt_27: 3.46% with the
       default seeds and 4.11% with seed 9090.
   * - 6.2
     - Two samples of seed 9090 with a low I_charge had not settled at the
       end of a 200 ns pulse, and their charge changed by 7.82% (sample
       90900001) and 7.54% (sample 90900018) between the widths.
     - binding row 2
     - The matched sink spreads I_charge by about 1.4%, and the boost ends
       early (6.5).
     - Row presyn_pulse_width_mismatch in every sample: at most 0.780% with
       the default seeds. With seed 9090 the two samples gave 0.634% and
       0.680%, and no sample more than 0.738%.
   * - 6.3
     - A matched 10 to 1 mirror sinks 1.00 uA, which with the 100 nA
       reference and the 10 nA leak reference brings the static current of
       the presynapse to 1.11 uA against its budget of 1.1 uA.
     - binding row 5 margin
     - The sink has eight units, so I_charge is 0.8 uA and an even number of
       sink units keeps the reference at the centroid. The static current is
       0.910 uA at tt_27.
     - static_ua of the presyn bench in the sign-off run.
   * - 6.4
     - With the 300 um2 buffer input device on VSYN and three leak devices,
       the fall of VSYN kicked ILEAK by 2 mV. At ff, -40 C the kick differed
       by 0.6 mV between the widths and the first 200 ns pulse was 1.6% low
       (schematic).
     - binding row 2
     - The leak capacitor is two 1 pF cmim units.
     - Row presyn_pulse_width at all nine corners and the crossings.
   * - 6.5
     - After extraction, BOOST_SLOW carried 37 fF of wiring beside a 45 fF
       cmim, so the boost ran for 55 ns in place of 30 ns, and the hold node
       was still 3.2 mV below its level at the end of a 200 ns pulse at ss,
       85 C. The row gave 6.1%. Longer boosts are no help, because the hold
       node relaxes in about four mirror time constants from the end of the
       boost.
     - binding row 2
     - The layout draws the phase generator and its capacitors first in both
       rows, beside the switches it drives, and the boost delay has a source
       three times as wide as the steering delay with an 8 x 8 um capacitor,
       9 x 9 um since row 7.5.
       The worst change is 2.72% at ss_85.
     - Row presyn_pulse_width at all nine corners and the crossings,
       settle_first_mv of the bench.
   * - 6.6
     - The eleven 20 um units of the charge reference, sink and dummies are drawn with
       their length along the NMOS row, and the box grew from 15,542 um2 to
       24,144 um2.
     - stretch row area
     - The long devices are turned across the row and the cmim units lie
       over the rows (7.2).
     - Own row presyn_area.

Findings of the presynapse layout rework
----------------------------------------

The runs named below are the sign-off run of ``make check`` on commit
e03fd22, whose results are doc/presyn_results.rst, and ``make wiring`` on
the netlist that it extracted, unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 7.1
     - The matched groups were drawn apart. steer_mirror and steer_dummy
       stood 94 um apart, the leak mirror was three leak units and then two
       references, and the mirror units had no end dummies.
     - binding rows 2 and 6
     - Every matched group is drawn from equal units with a dummy at each
       end (doc/presyn.rst, Layout). The charge units and the leak mirror
       are turned units at one pitch on one poly gate, the leak units
       interleaved with the references so that both share a centroid. The
       twelve fingers of M_mir form one device between two dummy fingers,
       and the steering switches stand 0.6 um apart between two tied
       dummies.
     - tests/test_layout.py for the order, the pitch and the centroids. The
       presyn rows at all nine corners and both mismatch rows on the
       extracted layout: 3.54% for presyn_charge_mismatch.
   * - 7.2
     - The box was 15,542 um2 at review and 24,144 um2 after the mismatch
       rework, against about 8,000 um2 that the driver can give the
       presynapse.
     - stretch row area
     - Devices of 10 um and longer are turned so that their length runs
       across the row, and every cmim unit lies over the row whose supply
       its bottom plate joins. The leak capacitor units are 48 x 14 um so
       that they fit over the PMOS row. The box is 116.45 x 63.27 um,
       7,368 um2.
     - Own row presyn_area, at most 8,000 um2, in every sign-off run.
   * - 7.3
     - With one tap above the 20 um units, 15 places of N+ active in the
       NMOS row lay further than 20 um from a substrate tie, and the kit's
       LU.b rule failed.
     - breaks DRC
     - A group of devices that reach more than 18 um from its tap has a tap
       down each side, and the turned and upright devices are drawn on taps
       of their own.
     - drc in every sign-off run.
   * - 7.4
     - In the first drawing of the turned groups the shields stood midway
       between pins. The supply patch that a guarded strap takes where it
       hops a foreign sensitive lane then reached no shield, and the
       extracted netlist held two floating Metal2 pieces beside VSYN and
       ILEAK.
     - wrong shield
     - Every pin of a guarded group has a supply strap at its net's pitch on
       either side, shared where two pins' shields coincide.
     - tests/test_layout.py, which finds a supply strap within the patch's
       reach either side of every guarded strap. The netlist extracted in
       the run names no unconnected net.
   * - 7.5
     - The compact layout carries 19 fF of wiring on BOOST_SLOW. With the
       8 x 8 um boost capacitor the boost ended early at ss, -40 C, the hold
       node was still slewing at the end of the first 200 ns pulse, and
       presyn_pulse_width reached 2.96% at ss_m40 and 11.7% and 13.1% at the
       crossings ss_m40_3v0 and ss_bcs_m40 (``make crossings`` on commit
       8eb9a43). The boost had leaned on the wiring of the earlier layout.
     - binding row 2
     - The boost capacitor is 9 x 9 um. A scratch run of the ss_m40_3v0 deck
       with 20 to 30 fF added to BOOST_SLOW settled the hold node within
       1 mV at 150 ns.
     - Row presyn_pulse_width at all nine corners and ``make crossings``
       (doc/presyn_crossings.rst), every corner met.

Findings made while building the charge model
---------------------------------------------

The runs named below are ``make estimate`` on the netlist of sha256
95b478fc65e3 with the wiring allowances of design/driver.yaml, whose table is
doc/models_presyn.rst, unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 8.1
     - The review figures that the model was to be held against, at tt_27 on
       the extracted layout, were I_peak 305.7 nA, tau 0.952 us and C_vsyn
       242.8 fF as tau * I_leak / (n*U_T), which takes I_leak as about
       10.2 nA, the figure that the second review gave with a charge of
       298 fC. The landed presynapse, whose leak mirror has a gain of 1.5,
       carries 15.5 nA in its leak units. A scratch run of the estimate deck
       on the netlist extracted from the layout of GDS sha256 f9e764e8b0c6
       (commits e03fd22 to 81e4e96) gave I_peak 270.0 nA, tau 0.964 us,
       C_vsyn 371 fF and Q 262.5 fC at tt_27.
     - breaks the check of the charge model
     - The model is held against fresh runs of the netlist that the sizing
       file renders, never against recorded figures, and C_vsyn is measured
       under the summed drain currents of the leak units.
     - tests/test_presyn_model.py, every part of the model at every corner.
   * - 8.2
     - The buffer device loads VSYN with 241 fF at tt_27, not with its
       gate-to-bulk capacitance of 194 fF alone. Its drain overlap adds
       23 fF, and the part of its 147 fF of cgs that the source follower does
       not bootstrap, with a gain of 0.835, adds 24 fF.
     - breaks the charge model
     - The model takes cgd + cgb + cgs * (1 - A) at the operating point of
       the bench's tail.
     - tests/test_presyn_model.py, C_vsyn within 10% at every corner (1.8% in
       the run).
   * - 8.3
     - The rppd subcircuit and its r3_cmc card each widen the drawn width by
       6 nm, so R_sh * L / W of the stand-in's 0.5 x 807 um resistor is 2.4%
       above the 409.9 kohm that ngspice gives at tt, 27 C.
     - 2.4% on I_leak and Q
     - The model reads R_sh at the res case and tc1 and tc2 from the kit's
       files and adds 12 nm to the width.
     - tests/test_presyn_model.py, I_PTAT within 1% at every corner and within
       0.2% of a hand value on the stand-in bench.
   * - 8.4
     - The starved stage that times the boost starts from a node at VSS
       between its NMOS and the 20 um delay source, which takes some 44 fC
       from BOOST_SLOW when the stage switches. A first version of the model
       that left it out gave a boost 10 to 16% longer than the simulation,
       and predicted that the boost brought the hold node to its settled
       level at tt_27, where it falls short.
     - breaks the settling model
     - The model counts the drain charge of the delay source, integrated
       over the table's cdd, and starts the ramp of BOOST_SLOW below VDD.
     - tests/test_presyn_model.py, boost length within 25% at every corner (7 to
       10% short in the run).
   * - 8.5
     - In the schematic runs with the allowances of design/driver.yaml, the
       first 200 ns pulse after idle changes by up to 3.8% (ff_m40), more
       than the extracted layout shows. The layout's 19 fF on BOOST_SLOW
       lengthens the boost, and an allowance can be put only on a port,
       which a bench can load.
     - row 2 margin of a screen on the schematic
     - None in the presynapse, which meets presyn_pulse_width on the
       extracted layout. A search that screens the schematic must hold a
       margin on row 2 for it.
     - The table of doc/models.rst at every corner.

Findings made while simulating the buffer
-----------------------------------------

The figures below come from scratch runs of an earlier sizing where a row says
so, and otherwise from runs on views/retab_buffer.spice of the commit that
adds the buffer: the signoff run of doc/buffer_results.rst, ``retab estimate
buffer`` of doc/models.rst, and scratch decks that break the loop as
benches/gm.sp does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 9.1
     - The operating point of the buffer does not converge at tt_m40 and
       ss_m40, nor at ss_85 with the input at VDD. ngspice's fallback, the
       transient operating point, then reports success with BUF at 3.23 V
       and a bias stack carrying no current, a state that breaks Kirchhoff's
       current law.
     - breaks every buffer bench
     - Each boost device's drain is held at its rail by a park device while
       the boost is off, so that no node floats, and each buffer bench sets
       rshunt to 1e11 ohm, which carries at most 33 pA. With both, every
       corner converges.
     - The four buffer benches at all nine corners, and the operating point
       of ``retab estimate buffer`` against the simulation within 2% on
       every node.
   * - 9.2
     - The noise of the cascode gate stacks reaches the output through the
       cascoded Miller capacitors: the cascode's source follows its gate,
       and the capacitor turns that voltage into a current into the output
       branch that rises with frequency. A scratch run of an earlier sizing
       without the gate capacitors gave 153 uVrms at tt_27 and 197 uVrms at
       tt_85, with the stacks the largest terms.
     - binding row 4
     - A cmim holds each cascode gate to its rail. With 1 pF on each gate
       the same scratch sizing gave 99.9 uVrms at tt_27, and a later scratch
       sizing gave 101.7 uVrms with the 0.5 pF units of the cell.
     - Row buffer_noise, and the noise model, which has no term for the
       stacks, within 1.5 of .noise.
   * - 9.3
     - The mirror of fold sinks, whose 1.4 uS drives 0.48 pF of gates with
       the boost devices, puts a pole near 450 kHz by hand, with a zero
       above it. The loop crosses at
       0.78 MHz with 60 and 56 degrees at 0.1 and 1.1 pF, not at the
       1.2 MHz of gm1 / (2 pi (Cc_p + Cc_n)), and at 3.5 MHz with 49 and
       40 degrees while boosted.
     - stretch row phase margin, rows 2 and 13
     - None in this cell. The next buffer issue sizes the loop and its
       settling.
     - retab:bench:loop, retab:bench:step and retab:stretch:phase_margin.
   * - 9.4
     - With VSYN at VDD the output stage saturates, GATE_P and GATE_N both
       near 0.43 V. A scratch step of VSYN from VDD to VDD - 0.6 V in 50 ns
       at the rising edge of a 200 ns pulse, with 0.1 pF on BUF, left BUF
       552 mV from VSYN at the falling edge at tt_27 and 523 to 579 mV at
       the nine corners. An NMOS clamp from VDD that held GATE_P at 2.2 V or
       more cut this to 150 mV at tt_27 but raised the idle drop from
       0.03 mV to 34 mV.
     - binding row 13, row 2
     - None in this cell, whose next issue proves the settling from idle.
     - retab:bench:step.
   * - 9.5
     - The class-AB pair does not share the branch current equally:
       class_n carries 186 nA and class_p 35 nA of 221 nA at tt_27, and
       class_p 7.5 nA at tt_m40. The output quiescent current is still 0.87
       to 1.16 uA.
     - margin of the class-AB control
     - The hand model solves the split from both translinear loops. It
       misses class_p by up to 24% at -40 C.
     - tests/test_buffer_model.py, with the misses listed.
   * - 9.6
     - A quarter of the width of both input pairs raises the noise from
       101.2 to 121.4 uVrms at ss_85, under the 150 uVrms row, and the
       offset sigma over 40 samples from 0.675 to 1.219 mV.
     - breaks the noise fault, as the plan expects
     - The design is not made noisier.
     - driver:faults:buffer_quarter_width. Fault
       buffer_quarter_width_offset is caught.
   * - 9.7
     - With the input at VDD, BUF lies 0.02 to 0.13 mV below VDD, and a kit
       M_in on it conducts 0.048 nA at ff_85 and less elsewhere. The
       buffer's supply falls to 1.15 to 1.92 uA, as its output stage then
       carries no quiescent current.
     - row 12
     - None needed in the buffer. Whether the track still needs the parking
       pull-up is for the spike bench to show.
     - benches/static.sp at the nine corners, run by ``retab estimate
       buffer`` (doc/models.rst), and retab:row:synapse_idle.
   * - 9.8
     - The shunt of 1e11 ohm on the synapse drain node took 16.5 pA, more
       than the whole M_in current at tt_27.
     - breaks the idle figure
     - benches/static.sp adds V/1e11 back to the synapse current.
     - tests/test_buffer_benches.py, the idle current of a stand-in of known
       current.
   * - 9.9
     - ``setseed`` in the control block does not change the mismatch of a
       run, which ngspice draws when it reads the circuit, so two estimates
       of 40 samples gave sigmas of 0.593 and 0.648 mV.
     - breaks the offset model's check
     - The estimate sets the seed by ``.option seed``. Two runs then gave
       0.569 mV both.
     - The offset model against 40 fresh samples in
       tests/test_buffer_model.py.
   * - 9.10
     - The induced gate noise of PSP, and its correlation with the drain
       noise, is not in the gm/ID tables. .noise gives each input device
       53 to 56 uVrms of output noise at tt_27, of which 35 to 37 uVrms is
       channel noise.
     - noise model within 1.5
     - The model gives the channel and flicker noise of the tables and comes
       out 13 to 15% under .noise at every corner.
     - tests/test_buffer_model.py at tt_27 and tt_85.
   * - 9.11
     - The fold sinks and sources are 20 to 33 um long and the output
       replicas 0.3 um wide, outside the gm/ID tables' 10 um and 0.5 um.
     - breaks the buffer model
     - The tables reach 40 um and 0.3 um (doc/tables.rst). At L = 28 um the
       tables miss gds by +11%, cgd by +10% and cdd by +5.8%.
     - tests/test_tables.py, with the miss listed.

Findings of the review of the landed buffer
-------------------------------------------

The review of the landed buffer ran its benches at five crossings outside the
sign-off corners, with VDD at 3.0 and 3.6 V (plan review row 24). The figures
after the fix come from ``make crossings`` on commit 617e49e
(doc/buffer_crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 10.1
     - benches/gm.sp swept VSYN from a fixed 2.5 V to 3.1 V. With VDD at
       3.0 V it drove VSYN above VDD, and buffer_gm_control read 5.0e5 to
       8.1e5% at the three 3.0 V crossings of the review. With VDD at 3.6 V
       it measured 0.5 to 1.1 V below VDD and passed. The nine sign-off
       corners are all at 3.3 V, so CI could not see it, and the buffer's
       benches had never been run at the crossings.
     - project's gm-control row at the crossings
     - The sweep sets VSYN as a distance of 0.8 V to 0.2 V below the
       corner's VDD and prints the ends that its source was given. No
       control script of benches/ names a supply or temperature, and the
       equation models take VDD from the corner in their decks and hand
       figures. ``make crossings`` runs the four buffer benches at all 25
       corners. The gm change is then 0.76 to 2.79% there, and the static
       current, whose row names tt_27 only, reaches 3.093 uA at ff_85_3v6.
     - tests/test_buffer_benches.py, which runs the gm bench on the cell
       with VDD at 3.0 V and holds its highest VSYN to 2.8 V,
       tests/test_benches.py for every control script, and
       doc/buffer_crossings.rst.

Findings of the review of the pending list and the tables' range
----------------------------------------------------------------

A review of a clean clone of commit 8f7e0d1 read the pending list, its test
and the grid of the gm/ID tables against the plan (plan review rows 25 to
29). Rows 25.1 to 25.3 were found while the fixes were made. The crossing
figures come from ``make crossings`` on commit 3c17a8b
(doc/presyn_crossings.rst and doc/buffer_crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 25
     - The tables stopped at VGS = 3.3 V and VSB = 2.5 V inside a supply
       range of 3.0 to 3.6 V, so neither model could be solved at a 3.6 V
       crossing. A rectangular grid to 3.6 V would sweep gate and drain up
       to 7.2 V above the bulk, points that no model reads.
     - serious
     - All three axes reach the highest supply of spec/driver.yaml, and a
       grid that stops below it is refused. Only points where VGS + VSB and
       VDS + VSB stay within the supply plus one grid step are swept, 9,656
       per finger width and length, 0.91 of the earlier grid's. The rest are
       stored as NaN, and a lookup that needs one is refused with its VGS,
       VDS and VSB. The full sweep took 151.8 s on 8 cores and 542.1 s held
       to 2 cores, against 158.3 s and 565.1 s for the earlier grid on the
       same day (doc/tables.rst).
     - tests/test_tables.py: grids below the range refused, a lookup at the
       region's edge answered and one just past it refused, the region's
       stops worked by hand, tables with values off the region refused.
       tests/test_buffer_model.py and tests/test_presyn_model.py solve both
       models at 3.0 and 3.6 V, where the buffer's 3.6 V case was a listed
       miss. Both models' hand figures at the eight supply crossings in the
       crossings pages.
   * - 25.1
     - The starved-stage delay of both models found the source of the
       stage's follower by a fixed-point step on its gate voltage. At 3.6 V
       the first step put the source at 2.51 V and asked for a gate above
       VDD, outside the swept region, and the estimate stopped.
     - breaks both models at 3.6 V
     - The source is found by bisection with the follower's gate at VDD,
       which keeps every lookup inside the region. It gives the fixed point
       of the earlier step at 3.0 and 3.3 V to four digits (1.9044 V and
       2.1532 V at tt_27).
     - tests/test_buffer_model.py at 3.6 V, and ``make estimate``, whose
       nine-corner pages came out as before.
   * - 25.2
     - The charge model took the synapse drain at 1.65 V from
       spec/driver.yaml while the bench holds it at VDD / 2, so the two
       agreed only at 3.3 V.
     - model figure at the crossings
     - The specification gives the drain as a share of VDD, 0.5, which the
       model applies to the corner's supply.
     - tests/test_presyn_model.py holds the share and the bench's card, and
       the peak current within 1% of its 3.3 V value at both supply ends.
   * - 25.3
     - The estimate deck runs the schematic with wiring allowances on D and
       VSYN only. At ss_m40_3v0 and ff_m40_3v0 its first pulse changes by
       13.8% and 11.4% (24.3% and 19.3% by hand), against 0.87% and 0.77%
       on the extracted layout at the same crossings.
     - screen of row 2 on the schematic
     - Not changed. Sign-off judges row 2 on the extracted layout, where it
       holds at all 25 corners. The allowances leave out the 19 fF of
       wiring on BOOST_SLOW, which lengthens the boost on the layout, so a
       search that screens row 2 on the schematic must run the cold 3.0 V
       crossings or carry that wiring.
     - Row presyn_pulse_width at the crossings (doc/presyn_crossings.rst),
       and retab:tool:search until the search exists.
   * - 26
     - The pending test wanted a part only until a file or entry existed, so
       an empty view, rule script or deck cleared its row. A stretch row
       left the list once its bench and cell were configured, met or not,
       since signoff only notes stretch rows.
     - serious
     - Each part without a locked limit stands in signoff/pending until a
       configured check that runs it passes. PARTS in retab/pending.py names
       that evidence for each key. ``retab pending``, a group of ``make
       check`` after the sign-off run, reads signoff's report and the JUnit
       report of the tests. A stretch row or own row that the report does
       not show met must stand, and one that it shows met must go.
     - tests/test_pending.py: each new row dropped in turn, empty files in
       place of views, the rule script and a deck, stretch rows met and
       unmet, own rows, missing and garbled reports. tests/test_gate.py for
       the group in ``make check``.
   * - 27
     - The milestone of SIGNOFF PASS cannot be reached, since
       buffer_quarter_width cannot break the noise row without a weaker
       design and stays listed.
     - serious
     - The driver's milestone is SIGNOFF OPEN with that fault as its only
       driver: row. The row's reason gives the analysis: the pair's flicker
       term of about 39 uVrms would have to reach about 59 uVrms, which
       takes 2.3 times less input area, a nominal noise of about 110 uVrms
       and a hand offset of about 0.94 mV against 1.0 mV.
     - README.md (Sign-off), and the reason of
       driver:faults:buffer_quarter_width in signoff/pending.
   * - 28
     - The release exception, as written, let a binding row stand unmet after
       three attempts.
     - serious
     - A binding row, rows 1 to 6 of the specification, never stands at a
       release. The exception covers stretch rows, a fault whose catch needs
       a weaker design and parts without a locked limit, each printed with
       its best figure.
     - README.md (Sign-off). No release has been cut, so ``signoff run
       --release`` is not run yet.
   * - 29
     - Phase 2 rows on the list hold back the release that the
       specification calls the first.
     - serious
     - No release is cut while the list holds a row. The driver's milestone
       is recorded as such, and the release is cut once phase 2 is built
       too.
     - README.md (Sign-off), and the retab:phase2: rows of signoff/pending.

Findings of the review of the joined cells
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 11.1
     - Joined to the track while BOOST is high, BUF undershoots VSYN, and
       the charge leaves the window.
     - binding rows 1 and 2
     - No bench had joined BUF to a track held at VDD.
     - driver:spec:charge_window, driver:spec:pulse_width and
       driver:goals:charge_spread in signoff/pending.
