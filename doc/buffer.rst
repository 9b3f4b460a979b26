retab_buffer
============

retab_buffer is the rail-to-rail class-AB buffer of the spike row driver. In
the driver its feedback input FB is joined to its output BUF, so that it
copies the hold node VSYN of the presynapse onto the synapse track with unity
gain. An NMOS and a PMOS input pair feed a folded-cascode summing stage, a
floating class-AB control drives the two output devices, and cascoded Miller
capacitors compensate the loop. Every bias current is a mirror of the PTAT
current on IPTAT, and all of them are raised fivefold while IN is high and
for a short time after its falling edge.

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
     - current_switch, switch_diode
     - the current switch, with its gate at CLASS_N, takes the PMOS tail
       whenever VSYN is above about 2 V and hands it to the NMOS tail
       through switch_diode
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
     - the class-AB output devices
   * - compensation
     - compensation_p, compensation_n
     - cascoded Miller capacitors of 0.43 pF each, from BUF to UPPER_OUTPUT
       and LOWER_OUTPUT, the sources of the output branch's cascodes
   * - boost devices
     - boost_tail, boost_source_mirror, boost_source_output, boost_class,
       boost_sink_mirror, boost_sink_output, each with a switch and a park
     - a device beside each branch's source or sink at its current density
       and four times its W/L, switched in while BOOST is high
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
gate voltage of the current switch, CLASS_N at about 1.5 V, which the driver
never asks for. The gm control is thus a current switch, and it holds
the input gm within 3% over the range, where both pairs conducting would have
doubled it (design review row 9).

The NMOS pair folds its signal current into the sources of the PMOS cascodes.
The mirror of fold sinks turns the two branch currents into one, and the
output branch drives the gates of the two output devices through the
class-AB pair, whose gate stacks set the quiescent current of the output
without a loop of its own. The two Miller capacitors feed the output back
into the low-impedance sources of the cascodes.

The operating point at tt, 27 C, from the run of ``retab estimate buffer`` in
doc/models.rst, is as follows.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - bias input, class-AB stacks and cascode gates
     - 50, 50, 52, 29 and 31 nA
   * - PMOS tail, into the NMOS pair
     - 443 nA, 224 nA in each input device
   * - each fold source, each fold branch
     - 443 nA, 221 nA
   * - output quiescent
     - 1.00 uA
   * - supply, IN low, bias input counted
     - 2.55 uA
   * - supply, IN high
     - 12.2 uA

Boost
~~~~~

While BOOST is high each boost device is switched into its branch beside the
source or sink it runs with. It has the same gate voltage and current
density, and four times the W/L, so every branch current and the output
quiescent current rise fivefold while IPTAT, the gate of every PMOS source,
does not move.
While BOOST is low a park device holds the boost device's drain at its rail,
so that the device carries no current and no node floats. The gates of the
cascodes are not boosted.

BOOST falls 67 ns (ff_m40) to 156 ns (ss_85) after IN falls, 107 ns at tt,
27 C, in the runs of ``retab estimate buffer``. The next buffer issue proves
whether this lets BUF settle inside a 200 ns pulse (design review row 13) and
keeps the loop stable with the track attached.

Idle
~~~~

Between spikes VSYN sits at VDD, and the output device output_p is driven
into its linear region. In the runs of benches/static.sp by ``retab estimate
buffer`` (doc/models.rst), BUF lies within 0.13 mV of VDD at every corner, a kit M_in with its gate on
BUF conducts at most 0.048 nA (ff_85), and the buffer draws 1.55 uA at tt,
27 C, since its output stage then carries no quiescent current. Note that the
output stage leaves this state slowly, which the next buffer issue takes up
(design review row 9.4).

Benches
-------

Each bench drives the bias pin with an ideal current of 50 nA * T / 300.15 K
drawn from IPTAT, and closes the loop from BUF to FB unless stated. The
operating point of the cell does not converge at every corner without a shunt
on each node, so every bench sets ``rshunt`` to 1e11 ohm, which carries at
most 33 pA against the 29 nA of the smallest bias branch.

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
benches of commit 617e49e.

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
