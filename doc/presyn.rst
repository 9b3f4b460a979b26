retab_presyn
============

retab_presyn is the presynapse of the spike row driver. It turns a digital
pulse on IN into a gate voltage on VSYN that the buffer copies onto the
synapse track. While IN is high, a gated sink pulls the charge current
I_charge out of the diode node D of the mirror transistor M_mir, and the hold
gate joins D to VSYN, which carries C_syn to VDD. On the falling edge the hold
gate opens, and the leak current I_leak then pulls VSYN toward VDD, so that
the synapse current decays as exp(-t/tau) with tau = n*U_T*C_vsyn/I_leak.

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
     - reference current of 100 nA into the pin, from which I_charge and the
       phase generator's delays are mirrored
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

The netlist is views/retab_presyn.spice, rendered by ``retab netlist`` from
templates/retab_presyn.sp.j2 with the sizes of design/driver.yaml. The
instance names below are those of the netlist.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Function
   * - M_mir
     - mirror1 to mirror10
     - ten units of the synapse input device M_in (20/1 um), diode-connected
       at D, so k_out is 1/10
   * - hold gate
     - hold, hold_dummy_mirror, hold_dummy_sync
     - PMOS switch from D to VSYN, driven by the inverted input, with a
       half-size shorted dummy on each side driven in antiphase
   * - C_syn
     - hold_capacitor1, hold_capacitor2
     - two cmim units from VSYN to VDD
   * - M_leak
     - leak_reference1 to 3, leak1 to 4
     - PMOS mirror of the leak reference with a gain of 4/3, and a 1 pF cmim,
       leak_capacitor, from ILEAK to VDD
   * - charge reference
     - cascode_reference, charge_reference
     - stacked NMOS diodes at IREF
   * - bias sampling
     - bias_switch, bias_capacitor, cascode_switch, cascode_capacitor
     - NMOS switches, open while IN is high, and cmim holding capacitors for
       the gates of the sink and its cascode
   * - sink
     - sink, sink_cascode
     - cascoded 25-to-1 copy of IREF, 2.5 uA
   * - steering
     - steer_mirror, steer_dummy, dummy_enable, dummy_diode
     - steer the sink from D into the dummy diode after the hold gate has
       opened, then cut it off
   * - start boost
     - boost
     - a long NMOS from D to VSS, about 11 uA while the one-shot output BOOST
       is high
   * - phase generator
     - input, hold_drive, steer_delay, steer_off, steer_on, enable_delay,
       enable_off, enable_on, boost_delay, boost_capacitor, boost_late,
       boost_gate
     - inverters, current-starved delays and a NOR gate that order the edges

The phase generator orders the edges as follows. On the rising edge of IN,
the bias switches open and the hold gate closes on the input inverter, then
the sink is steered to D and enabled, and the start boost runs from the
enable for the time set by boost_capacitor and the starved current. On the
falling edge, the hold gate opens first. The sink is steered into the dummy
diode after the delay of steer_delay, and it is cut off after the further
delay of enable_delay, so the sink never stops while the hold gate conducts.
The bias switches close on the same edge of the input inverter that opens the
hold gate.

The gates of the sink and its cascode are sampled onto cmim capacitors while
IN is high. A sink that is switched on from a 100 nA reference pulls charge
from the gate node, which then recovers over microseconds. With the gate held
on a capacitor, the disturbance is a fixed offset of I_charge that is the same
for every pulse width. The boost takes no bias, so it disturbs no reference.
The 1 pF capacitor on ILEAK holds the leak gate against the fall of VSYN,
which couples into it through the gate-drain overlap of the leak devices.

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
