retab_buffer
============

retab_buffer is the rail-to-rail class-AB buffer of the spike row driver. In
the driver its feedback input FB is joined to its output BUF, so that it
copies the hold node VSYN of the presynapse onto the synapse track with unity
gain. An NMOS and a PMOS input pair feed a folded-cascode summing stage, a
floating class-AB control drives the two output devices, and cascoded Miller
capacitors compensate the loop. Every bias current is a mirror of the PTAT
current on IPTAT. While IN is high, part of the Miller capacitance is
switched out and the summing and output stages are boosted, so that BUF
follows VSYN down from the idle state inside the pulse. The tail current of
the input pairs never changes.

The synapse gates run in subthreshold, where every millivolt of buffer noise
or offset moves the synapse current by about 2.5%, so the cell is sized for
low noise and low offset first (architecture, Noise and Buffer offset).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VSYN
     - input
     - non-inverting input, the hold node of retab_presyn
   * - FB
     - input
     - inverting input, joined to BUF in the driver
   * - BUF
     - output
     - buffer output, to the series gate of the track
   * - IN
     - input
     - spike pulse, 0 to VDD, which raises the bias while it is high and
       for a short time after it falls
   * - IPTAT
     - input
     - PTAT bias current of 50 nA at 27 C, drawn out of the pin by
       retab_bias
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

The netlist is views/retab_buffer.spice, rendered by ``make views`` from
templates/retab_buffer.sp.j2 with the sizes of the buffer table and the entry
buffer_input of design/driver.yaml. The instance names below are those of the
netlist.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Function
   * - bias
     - bias_diode, bias_capacitor
     - PMOS diode at IPTAT whose gate biases every PMOS source of the cell,
       with a 0.3 pF cmim to VDD that holds the node while the boost
       switches
   * - cascode gates
     - cascode_n_source, cascode_n_upper, cascode_n_lower, cascode_p_sink,
       cascode_p_upper, cascode_p_lower, cascode_n_capacitor,
       cascode_p_capacitor
     - two NMOS diodes on a 29 nA source give CASCODE_N, two PMOS diodes on
       a sink that mirrors the lower NMOS diode give CASCODE_P, and a 0.5 pF
       cmim holds each gate
   * - NMOS input pair
     - input_n_signal, input_n_feedback
     - the buffer_input device of 300 um2 each, on the tail tail_n. The
       presyn bench loads VSYN with the same device.
   * - PMOS input pair
     - input_p_signal, input_p_feedback
     - 20 um2 each, on the tail tail_p
   * - gm control
     - current_switch, switch_diode, switch_source, switch_stack,
       switch_replica
     - the current switch takes the PMOS tail whenever VSYN is above about
       2 V and hands it to the NMOS tail through switch_diode. Its gate
       SWITCH_GATE comes from a copy of the class-AB stack that is never
       boosted.
   * - summing stage
     - fold_source_mirror, fold_source_output, cascode_p_mirror,
       cascode_p_output, cascode_n_mirror, cascode_n_output,
       fold_sink_mirror, fold_sink_output
     - folded cascode with PMOS fold sources and an NMOS mirror of fold
       sinks, both in strong inversion with about 0.3 V of overdrive
   * - floating current source
     - float_n, float_p
     - replica of the class-AB control in the mirror branch
   * - class-AB control
     - class_n, class_p, class_n_source, class_n_stack, output_n_replica,
       class_p_sink, class_p_stack, output_p_replica
     - floating pair between GATE_P and GATE_N whose gates are set by two
       stacks, each a class-AB device over a replica of an output device
       at 1/20 of its width, so that the output quiescent current is 20
       times the stack current
   * - output
     - output_p, output_n
     - the class-AB output devices, 12/1 and 6/1 um with two fingers each
   * - compensation
     - compensation_p, compensation_n
     - cascoded Miller capacitors of 8 x 8 um each, from BUF to
       UPPER_OUTPUT and LOWER_OUTPUT, the sources of the output branch's
       cascodes, which stay in at all times
   * - switched compensation
     - switched_p, switched_n, switched_p_switch, switched_p_park,
       switched_n_switch, switched_n_park
     - a second pair of Miller capacitors of 7 x 7 um, in parallel with the
       first while IN is low. While IN is high their far plates leave the
       summing nodes and are parked at VDD and VSS.
   * - output current limit
     - limit_sense, limit_sink, limit_diode, limit_mirror,
       limit_source_diode, limit_source
     - a replica of output_p senses its current, and the part above four
       times the replica's share of the quiescent current is mirrored
       back into GATE_P
   * - boost devices
     - boost_source_mirror, boost_source_output, boost_class,
       boost_sink_mirror, boost_sink_output, each with a switch and a park
     - a device beside each fold source or sink and beside the class-AB
       stack source, at its current density, switched in while BOOST is
       high
   * - boost logic
     - input, extend, extension_capacitor, drive_off, drive_on
     - BOOST rises with IN. After IN falls the starved stage extend pulls
       EXTEND down through extension_source, and BOOST falls when EXTEND
       reaches the trip point of drive_off.

Operation
---------

In normal operation VSYN lies between VDD - 0.8 V and VDD, and the current
switch carries the whole PMOS tail into the NMOS tail, so that only the NMOS
pair conducts and the input transconductance is that of one NMOS input
device. The PMOS pair takes the tail only when VSYN falls below about the
gate voltage of the current switch, SWITCH_GATE at about 1.5 V, which the
driver never asks for. The gm control is thus a current switch, and it holds
the input gm within 1.4% over the range, where both pairs conducting would have
doubled it (design review row 9).

The NMOS pair folds its signal current into the sources of the PMOS cascodes.
The mirror of fold sinks turns the two branch currents into one, and the
output branch drives the gates of the two output devices through the
class-AB pair, whose gate stacks set the quiescent current of the output
without a loop of its own. The two Miller capacitors feed the output back
into the low-impedance sources of the cascodes.

The supply currents at tt, 27 C, from the run of benches/static.sp by ``make
buffer`` on the committed views, are as follows. The branch currents of the
model, each beside the simulation, are in doc/models_buffer.rst.

.. list-table::
   :header-rows: 1

   * - Condition
     - Supply current
   * - IN low, VSYN at VDD - 0.45 V, bias input counted
     - 2.718 uA
   * - IN high, the pulse-time setting
     - 18.05 uA
   * - IN low, VSYN at VDD, the idle state
     - 2.623 uA

Pulse-time setting
~~~~~~~~~~~~~~~~~~

While IN is high the buffer drives only BUF, since the driver's series gate
is open, and BUF must follow VSYN down from VDD to the decay-start level
(architecture, Buffer inside the pulse). Three changes are made for that
time, and none of them touches the tail of the input pairs, because the
channel charge of the 300 um2 input device follows its current and would land
on VSYN once the hold gate has opened (design review row 21).

- The switched Miller capacitors leave the summing nodes, so that the Miller
  capacitance falls from about 2 x (96 + 73) fF to about 2 x 96 fF. Their
  far plates are parked at VDD and VSS. VDD lies about as far above UPPER_OUTPUT as
  LOWER_OUTPUT lies above VSS, so the charges that the two plates take back
  when IN falls nearly cancel, and the switching moves VSYN by about 0.1 mV,
  less than the hold gate does (Settling inside the pulse, below).
- The boost devices of the fold sources and sinks raise the fold currents
  fivefold. The fold sources then carry more than the whole tail, so that the
  mirror branch keeps its current while the pair is steered fully during the
  slew, and the pole of the fold-sink mirror moves from about 0.43 MHz to
  about 3.1 MHz at tt, 27 C (loop model, doc/models.rst).
- The boost device of the class-AB stack raises the stack current and so the
  output quiescent current elevenfold, which moves the output pole above the
  pulse-time crossover.

The switches follow IN itself, so that all the Miller capacitance is back
when the driver joins BUF to the track 10 ns after the falling edge. BOOST
rises with IN and falls 67 to 156 ns after IN falls, while the track slews.
Joined to the track at that time, BUF undershoots VSYN far enough that the
driver's charge leaves the window and rows 1 and 2 fail (signoff/pending).

Idle
~~~~

Between spikes VSYN sits at VDD, where BUF cannot follow it, and the loop
would drive GATE_P to the rail. The output current limit holds GATE_P where
output_p carries about four times its quiescent current, so that the output
stage leaves the idle state at once when the next pulse begins. With the
limit the landed cell's wait of about 200 ns before BUF moves is gone. In the
runs of benches/static.sp at the nine corners by ``signoff sim`` on the
committed views, BUF lies 10.5 (ss_m40) to 14.0 mV (ff_85) below VDD, a kit
M_in with its gate on BUF conducts at most 0.062 nA (ff_85), and the buffer
draws 2.62 uA at tt, 27 C. Row 5 is read at rest, where the driver then draws
about 0.91 + 2.62 + 0.6 = 4.1 uA of its 5 uA (architecture, Static current).

Settling inside the pulse
~~~~~~~~~~~~~~~~~~~~~~~~~

The rows buffer_stability_light and buffer_stability_full hold at every
corner, but buffer_settling and buffer_hold_step do not. In the sign-off
benches at the nine corners, BUF is 0.03 to 0.39 V from VSYN 180 ns after the
step, and VSYN steps by -2.9 to -19.6 mV across the opening of the hold gate
at the end of a 200 ns pulse. The second miss follows from the first. BUF is
still far from VSYN at the falling edge, the input pair is steered, and when
the loop has brought BUF back, the gate charge of the signal device has
changed with its current. With a 2 us pulse, when BUF has settled, the hold
deck run by hand in ngspice at the nine corners gives -2.3 to -4.4 mV. At tt,
27 C the same deck gives -0.41 mV with the buffer replaced by 0.19 pF and an
ideal follower, which is the hold gate's own share, and -0.52 mV with every
boost device removed, so the end of the fold boost gives most of the rest. The
fold currents then fall fivefold, the gate-source voltage of the PMOS cascodes
falls with them, and the drains of the input pair move with UPPER_OUTPUT and
UPPER_MIRROR, which the gate-drain overlap of the signal device couples onto
VSYN.

The pulse-time crossover is bounded by the input pair. An NMOS input device of
300 um2 at 221 nA has a gm of 6.6 uS and a gate capacitance of 0.31 pF, and
its gate-drain overlap of about 58 fF puts a right-half-plane zero near
18 MHz. Together with the doublet of the fold-sink mirror it leaves 45
degrees at 0.1 pF only for crossovers up to about 4 MHz, against the 13 MHz
that the plan asks for (design review rows 13 and 22). The slew rate is the
tail current over the Miller capacitance that the crossover leaves in, 2.3
V/us at tt, 27 C, so the 0.7 V step alone takes about 250 ns. The input area
is set by the offset row and the tail current by buffer_static, and the runs
below show that no sizing inside both reaches the row.

The attempts below were run at tt, 27 C with the loop, step, hold and static
decks of benches/ by hand in ngspice on copies of the committed view that
differ only as stated. Those copies are not committed.

.. list-table::
   :header-rows: 1

   * - Change from the committed cell
     - Phase margin, 0.1 pF, pulse-time (deg)
     - Phase margin, track, quiescent (deg)
     - BUF - VSYN at 180 ns (mV)
     - VSYN step, 200 ns pulse (mV)
     - Supply, IN low (uA)
   * - none
     - 48.9 at 3.94 MHz
     - 55.6
     - 220.4
     - -15.9
     - 2.718
   * - fixed Miller capacitors 5.5 x 5.5 um
     - 32.8 at 6.48 MHz
     - 51.8
     - -31.2
     - -5.7
     - 2.718
   * - fold boost twofold, not fivefold
     - 57.6 at 2.55 MHz
     - 64.2
     - 385.4
     - -24.1
     - 2.718
   * - no boost, fixed Miller capacitors 10 x 10 um
     - 53.6 at 1.75 MHz
     - 52.4
     - 582.2
     - -30.3
     - 2.713
   * - tail, fold sources, fold sinks and their boost devices doubled
     - 40.6 at 6.16 MHz
     - 45.9
     - -12.4
     - 1.2
     - 3.637
   * - the same fourfold
     - 31.3 at 9.16 MHz
     - 21.2
     - 35.8
     - -10.7
     - 5.959
   * - NMOS input devices of 40 um2
     - 59.9 at 3.94 MHz
     - 61.0
     - 199.3
     - -10.1
     - 2.718

Only the doubled tail comes near the hold row, and it breaks both
buffer_static and buffer_stability_light. The smaller input devices recover
11 degrees but would give a pair offset of about 1.6 mV against the 1.0 mV
row. Both rows therefore stay in signoff/pending with these figures. They
need a change of the plan, a larger static budget for the buffer or an input
pair whose offset is met by other means than area, which the design review
takes up (doc/design_review.rst, rows 13, 21, 22 and 30 of the plan review).

Benches
-------

Each bench drives the bias pin with an ideal current of 50 nA * T / 300.15 K
drawn from IPTAT, and closes the loop from BUF to FB unless stated. The
operating point of the cell does not converge at every corner without a shunt
on each node, so every bench sets ``rshunt`` to 1e11 ohm, which carries at
most 33 pA against the 29 nA of the smallest bias branch. The step and hold
benches tighten ``reltol`` to 1e-4 and 1e-5, since their rows judge fractions
of a millivolt on nodes near VDD.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Figures
   * - benches/noise.sp
     - VSYN at VDD - 0.45 V, 1.05 pF of track on BUF, .noise from 1 kHz to
       1 MHz, referred to the input
     - input_noise_uvrms
   * - benches/offset.sp
     - VSYN at VDD - 0.45 V, operating point
     - offset_mv, BUF - VSYN, printed once per run for the mismatch row
   * - benches/static.sp
     - VSYN at VDD - 0.45 V with IN low and high, then VSYN at VDD with IN
       low, and a kit M_in on BUF with its drain at VDD / 2
     - supply_ua, boost_supply_ua, idle_supply_ua, idle_drop_mv (VDD - BUF)
       and synapse_idle_na (the M_in current, not subtracted)
   * - benches/gm.sp
     - loop closed for DC through an ideal inductor and opened for AC by an
       ideal capacitor on FB, VSYN from VDD - 0.8 V to VDD - 0.2 V in 0.1 V
       steps at the corner's VDD, open-loop gain at 100 kHz, which is
       Gm / (2 pi f Cc)
     - gain_most, gain_least and gm_change_pct, their ratio less one, and
       vsyn_lowest and vsyn_highest, the ends of the sweep read back from the
       input source
   * - benches/buffer_loop.sp
     - VSYN at the decay-start level VDD - V_SG(I_peak), copied from a kit
       M_in diode at 267 nA, and the loop gain taken by Middlebrook's double
       injection at BUF into 0.1 pF and into the lumped track of 200 ohm and
       1.05 pF, each with IN low and high
     - phase_margin_light_deg and unity_gain_light_mhz (0.1 pF, IN high),
       phase_margin_full_deg and unity_gain_full_mhz (track, IN low), and
       the other two cases as phase_margin_light_quiescent_deg,
       unity_gain_light_quiescent_mhz, phase_margin_full_pulse_deg and
       unity_gain_full_pulse_mhz
   * - benches/step.sp
     - from the idle state, IN rises and VSYN falls from VDD by 0.7 V in
       20 ns, with IN held high for the 1 us of the run and 0.1 pF on BUF
     - settling_error_mv, BUF - VSYN 180 ns after the step starts, slew_ns,
       the time until BUF is within 10% of the drop of VSYN's final level,
       time_constant_ns, the fall of BUF's distance to its own final level
       from 10 mV to 1 mV divided by ln 10, and settle_ns, the time from the
       step until that distance stays within 0.5 mV
   * - benches/hold.sp
     - VSYN fed through the kit hold gate of retab_presyn and its two dummies
       from a source that settles from VDD to VDD - V_SG(I_peak) with a time
       constant of 40 ns from the rising edge of a 200 ns pulse, 0.17 pF from
       VSYN to VDD, which the buffer's own input raises to the 0.36 pF of the
       hold node, a leak of 10 nA * T / 300.15 K into VSYN and 0.1 pF on BUF
     - vsyn_step_mv, VSYN from 1 us to 2 us after the falling edge
       extrapolated back to the edge, less VSYN 2 ns before the edge, and
       vsyn_step_early_mv, the same from 0.3 us to 0.6 us
   * - benches/swing.sp
     - VSYN swept from 0 to VDD in 5 mV steps, IN low, 1.05 pF on BUF
     - low_headroom_v, the highest VSYN below VDD / 2 at which BUF leaves it
       by more than 10 mV, and high_headroom_v, VDD less the lowest such VSYN
       above VDD / 2, each rounded to 0.1 mV, so that 0 means that the
       error exceeds 10 mV at the rail itself or nowhere on that side

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - buffer_noise (locked, row 4)
     - noise.input_noise_uvrms
     - at most 150 uVrms
     - all nine
   * - buffer_offset (locked)
     - offset.offset_mv, sigma of 40 samples
     - at most 1.0 mV
     - tt_27
   * - buffer_static (own)
     - static.supply_ua
     - at most 3.0 uA
     - tt_27
   * - buffer_gm_control (own)
     - gm.gm_change_pct
     - at most 20%
     - all nine
   * - buffer_stability_light (own)
     - buffer_loop.phase_margin_light_deg
     - at least 45 degrees
     - all nine
   * - buffer_stability_full (own)
     - buffer_loop.phase_margin_full_deg
     - at least 45 degrees
     - all nine
   * - buffer_settling (own)
     - step.settling_error_mv
     - -0.5 to 0.5 mV
     - all nine
   * - buffer_hold_step (own)
     - hold.vsyn_step_mv
     - -1 to 1 mV
     - all nine
   * - swing_low and swing_high (locked, stretch)
     - swing.low_headroom_v and swing.high_headroom_v
     - at most 0.2 V
     - all nine

The cell has no layout yet, so signoff judges its rows on the schematic and
lists each of them as failed for want of a layout, which signoff/pending
holds until the layout comes with a later buffer issue.

Each bench sets VSYN as a distance below VDD and takes VDD and the
temperature from its corner, so that the same deck serves every supply of the
operating range. tests/test_benches.py holds every control script of
benches/ free of a supply or temperature value, and
tests/test_buffer_benches.py runs the gm bench on the cell with VDD at 3.0 V
and holds the ends of its sweep to 2.2 V and 2.8 V (design review row 10.1).

Results
-------

.. include:: buffer_results.rst

Crossings
---------

The four benches were also run at the crossings of the operating ranges that
the nine corners leave out, which signoff/crossings.toml names: ss and ff at
-40 and 85 C with 3.0 and 3.6 V, ss transistors with bcs passives and ff
transistors with wcs passives at -40 and 85 C, and sf and fs at -40 and 85 C.
``make crossings`` runs every row of the buffer at all 25 corners outside CI,
the offset with its 40 mismatch samples at each. The run below was made on
commit 3c17a8b and gave the same figures as the earlier run on the views and
benches of commit 617e49e. Both ran the cell before its switched Miller
capacitors, output current limit and own gate stack of the current switch
were added, and the present cell has not been run at the crossings.

The noise, offset and gm rows held at every corner, with the noise at most
102.0 uVrms (ss_85_3v0), the offset sigma at most 0.677 mV (ff_85_3v0) and
the gm change at most 2.79% (ff_85). The supply current rises with the PTAT
bias and reaches 3.093 uA at ff_85_3v6, over the 3.0 uA of buffer_static at
all eleven corners at 85 C. Row buffer_static holds the buffer's share of
row 5, which the specification names at the typical corner only, so it is
judged at tt_27 alone (2.551 uA) and the figures at the other corners are
given for the static budget of the driver. Its status below is that of all
25 corners.

After the row table, the page gives the hand figures of the buffer model
(doc/models.rst) beside fresh runs at the eight crossings with VDD at 3.0 or
3.6 V. Every node is within 0.5% of the simulation, the supply currents
with IN low and the output quiescent current within 3.1%, the supply with IN
high within 6.3% and the boost extension within 3%. The hand noise is 11 to
17% under .noise, as at the nine corners, within the factor of 1.5 that the
model is held to.

.. include:: buffer_crossings.rst
