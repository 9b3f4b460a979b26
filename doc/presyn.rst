retab_presyn
============

retab_presyn is the presynapse of the spike row driver. It turns a digital
pulse on IN into a gate voltage on VSYN that the buffer copies onto the
synapse track. A cascoded sink draws the charge current I_charge at all times.
While IN is high, it is steered into the diode node D of the mirror transistor
M_mir, and the hold gate joins D to VSYN, which carries C_syn to VDD. On the
falling edge the hold gate opens first, and the sink is then steered into a
dummy diode. The leak current I_leak pulls VSYN toward VDD, so that the
synapse current decays as exp(-t/tau) with tau = n*U_T*C_vsyn/I_leak.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IN
     - input
     - spike pulse, 0 to VDD, 200 ns to 2 us wide, up to 100 kHz
   * - IREF
     - input
     - reference current of 100 nA into the pin, from which I_charge is
       mirrored
   * - ILEAK
     - input
     - leak reference current of 10 nA out of the pin, to the PTAT mirror of
       retab_bias
   * - D
     - output
     - diode node of M_mir, probed by benches
   * - VSYN
     - output
     - hold node, to the buffer input
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

The netlist is views/retab_presyn.spice, rendered by ``make views`` from
templates/retab_presyn.sp.j2 with the sizes of design/driver.yaml. The
instance names below are those of the netlist.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Function
   * - M_mir
     - mirror1 to mirror3
     - three units of the synapse input device M_in, the entry synapse_input
       of design/driver.yaml, diode-connected at D, so k_out is 1/3
   * - hold gate
     - hold, hold_dummy_mirror, hold_dummy_sync
     - PMOS switch from D to VSYN, driven by the inverted input, with a
       half-size shorted dummy on each side driven in antiphase
   * - C_syn
     - hold_capacitor1, hold_capacitor2
     - two cmim units from VSYN to VDD
   * - M_leak
     - leak_reference1 to 3, leak1 to 3
     - PMOS mirror of the leak reference with a gain of 1, and a 1 pF cmim,
       leak_capacitor, from ILEAK to VDD
   * - charge reference
     - cascode_reference, charge_reference
     - stacked NMOS diodes at IREF
   * - sink
     - sink, sink_cascode
     - cascoded 10-to-1 copy of IREF, 1 uA
   * - steering
     - steer_mirror, steer_dummy, dummy_diode, tail_capacitor
     - steer the sink into D while the pulse is high and into the dummy
       diode otherwise, with a cmim on the common node of the two switches
   * - start boost
     - boost1, boost2
     - two long NMOS devices from D to VSS, each about 11 uA at tt, 27 C,
       while the one-shot output BOOST is high
   * - phase generator
     - input, hold_drive, steer_delay, steer_capacitor, steer_off, steer_on,
       boost_delay, boost_capacitor, boost_late, boost_gate
     - inverters, two current-starved delays and a NOR gate that order the
       edges

On the rising edge of IN, the hold gate closes on the input inverter and the
sink is steered into D a few inverter delays later. The start boost runs from
the same edge for the time that the starved current of boost_delay takes to
discharge boost_capacitor, so that D and VSYN slew from the idle level in a
few tens of nanoseconds, and the sink alone then settles them. On the falling
edge the hold gate opens first, and the sink is steered into the dummy diode
after the delay of steer_delay and steer_capacitor, so the sink never stops
while the hold gate conducts.

The sink runs at all times, so that no bias node sees a device switch on at
the start of a pulse. A sink that is switched on from the 100 nA reference
pulls charge from its gate node, which then recovers over microseconds and
makes the charge depend on the pulse width. The cost is I_charge in the
static current. The delay stages take their current from long devices with
their gates at VDD, and the boost is a pair of long devices driven by the
one-shot, so neither loads the reference. Both steering switches sit at their
gate voltage less a threshold, so their common node, STEER_TAIL, keeps its
level when the sink is steered. tail_capacitor holds it there while the gates
swing, so that the edge does not reach the cascode and the reference through
their overlap capacitances. The 1 pF capacitor on ILEAK holds the leak gate
against the fall of VSYN, which couples into it through the gate-drain
overlap of the leak devices.

Bench
-----

benches/presyn.sp measures the presynapse alone. VSYN drives an ideal
follower through an 80 fF load that stands for the buffer input device, and
the follower drives one kit-device replica of M_in through ideal track
switches and a lumped 1.05 pF track. The track is held at VDD while IN is
high and is joined to the follower 10 ns after the falling edge. IREF is an
ideal 100 nA source. ILEAK is fed by a stand-in for the PTAT generator of
retab_bias: 84 mV at 27 C, proportional to absolute temperature, across a
kit rppd resistor of about 420 kohm, mirrored into ILEAK by 0.05.

The deck writes the replica's size out, since signoff runs it as written. It
must equal synapse_input of design/driver.yaml, and tests/test_netlist.py
fails when the two differ.

The deck starts from the idle operating point, sends a pulse at 1 us and a
second pulse 10 us later, and runs both pulse widths, 200 ns and 2 us, through
alterparam. It prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - charge_first_fc
     - charge of the first pulse at the replica synapse, the integral of its
       drain current from the falling edge to the next rising edge less the
       idle current, once for each width
   * - charge_fc
     - the same for the second pulse
   * - charge_change_pct
     - change between the widths, the worse of the first and the second
       pulse
   * - tau_us
     - decay time constant from the slope of ln I, 1 us and 3 us after the
       falling edge of the second pulse
   * - vsyn_step_mv
     - VSYN 30 ns after the falling edge, with the leak ramp from 30 ns to
       80 ns extrapolated back to the edge, less VSYN 2 ns before the edge
   * - static_ua
     - supply current before the first pulse, the bench's reference currents
       counted

The measurements are tested in tests/test_presyn_bench.py against a stand-in
cell whose VSYN follows a known waveform, with hand values for the charge,
tau, the step and the change.

Results
-------

The results below are written by ``make results`` from the report of the
last sign-off run, and name that run. The bench also prints static_ua, the
supply current before the first pulse with the bench's 100 nA reference and
the leak reference counted. ``make presyn`` on the same layout, which logs it
in build/presyn.out, gave 1.04 uA at tt_27.

.. include:: presyn_results.rst
