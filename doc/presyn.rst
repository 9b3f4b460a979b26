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
     - mirror1 to mirror3, mirror_dummy1 and 2
     - three units of the synapse input device M_in, the entry synapse_input
       of design/driver.yaml, diode-connected at D, so k_out is 1/3, with a
       dummy finger at each end
   * - hold gate
     - hold, hold_dummy_mirror, hold_dummy_sync
     - PMOS switch from D to VSYN, driven by the inverted input, with a
       half-size shorted dummy on each side driven in antiphase
   * - C_syn
     - hold_capacitor1, hold_capacitor2
     - two cmim units from VSYN to VDD
   * - M_leak
     - leak_reference1 and 2, leak1 to 3, leak_dummy1 and 2
     - PMOS mirror from two reference units to three leak units, a gain of
       1.5, interleaved between two dummy units, with two 1 pF cmim units,
       leak_capacitor1 and 2, from ILEAK to VDD
   * - charge reference
     - charge_reference, cascode_reference
     - one unit diode at 100 nA with a cascode diode above it at IREF
   * - sink
     - sink1 to sink8, sink_cascode
     - eight units of the reference, 0.8 uA, under a cascode of eight
       reference cascodes drawn as fingers of one device
   * - charge dummies
     - charge_dummy1, charge_dummy2
     - units with their gates on REF_LOW and their drains and sources on VSS,
       at the ends of the unit row
   * - steering
     - steer_mirror, steer_dummy, steer_end1 and 2, dummy_diode,
       tail_capacitor
     - steer the sink into D while the pulse is high and into the dummy
       diode otherwise, with a cmim on the common node of the two switches
       and a dummy tied to VSS beside each switch
   * - start boost
     - boost1, boost2
     - two long NMOS devices from D to VSS with their gates on the one-shot
       output BOOST
   * - phase generator
     - input, hold_drive, steer_delay, steer_capacitor, steer_off, steer_on,
       boost_delay, boost_capacitor, boost_late, boost_gate
     - inverters, two current-starved delays and a NOR gate that order the
       edges

The charge reference and the sink are built from one unit, charge_unit of
design/driver.yaml, an NMOS of 0.5 x 20 um that runs in strong inversion at
100 nA (gm/ID of 5.96 /V at tt, 27 C). The netlist lists the units in the
order of the layout row: a dummy, four sink units, the reference, four sink
units and a dummy, so that the reference sits at the centroid of the sink.
sink_units of design/driver.yaml must be even for that reason. The ratio is 8
and not 10, because a sink of 1.00 uA would bring the static current of the
presynapse to 1.11 uA against its budget of 1.1 uA.

On the rising edge of IN, the hold gate closes on the input inverter and the
sink is steered into D a few inverter delays later. The start boost runs from
the same edge for the time that the starved current of boost_delay takes to
discharge boost_capacitor, so that D and VSYN slew from the idle level in a
few tens of nanoseconds, and the sink alone then settles them. On the falling
edge the hold gate opens first, and the sink is steered into the dummy diode
after the delay of steer_delay and steer_capacitor, so the sink never stops
while the hold gate conducts.

The boost lasts for the time that boost_delay_source, a long NMOS with its
gate at VDD, takes to discharge boost_capacitor and the wiring of BOOST_SLOW.
The boost devices are of the same kind, so the charge that the boost delivers
is a ratio of widths times a capacitance and a trip voltage, and varies little
with process and temperature. The hold node must then settle from an
undershoot of 50 to 180 mV with the time constant of the mirror,
C * n*U_T / I_charge, which is about 40 ns at ss, 85 C. The relaxation takes
about four of these time constants from the end of the boost whatever the
depth of the undershoot, so the boost is made short rather than exact. Its
delay source is three times as wide as that of the steering delay. Its
capacitor of 9 x 9 um is sized with the 19 fF of wiring that the layout puts
on BOOST_SLOW. A boost that ends early leaves the hold node slewing at the
end of the first 200 ns pulse at ss, -40 C, where the sink is slowest.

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
their overlap capacitances. The 2 pF on ILEAK holds the leak gate
against the fall of VSYN, which couples into it through the gate-drain
overlap of the leak devices. With 1 pF, in a schematic run, the kick differed by 0.6 mV between
the two pulse widths at ff, -40 C, where the 10 nA leak reference takes
microseconds to recover, and the first pulse changed by 1.6%.

Nothing resets the hold node at power-up. After a fast VDD ramp, VSYN starts
far below VDD and only the leak returns it, so a track that follows VSYN holds
every synapse on until then.

Bench
-----

benches/presyn.sp measures the presynapse alone. VSYN carries the NMOS input
device of the buffer, buffer_input of design/driver.yaml (60 x 5 um, 300 um2),
with its source on an ideal 0.25 uA tail and its drain 0.3 V below VDD, so
that its source follows VSYN as in the buffer and its gate-to-bulk
capacitance of about 190 fF loads the hold node. An ideal follower copies VSYN
and drives one kit-device replica of M_in through ideal track switches and a
lumped 1.05 pF track. The track is held at VDD while IN is high and is joined
to the follower 10 ns after the falling edge. IREF is an ideal 100 nA source.
ILEAK is fed by a stand-in for the PTAT generator of retab_bias: 84 mV at
27 C, proportional to absolute temperature, across a kit rppd resistor of
about 420 kohm, mirrored into ILEAK by 0.05. The buffer device is fed from a
supply of its own, so the static current counts the presynapse alone.

The deck writes the sizes of the replica and of the buffer device out, since
signoff runs it as written. They must equal synapse_input and buffer_input of
design/driver.yaml, and tests/test_netlist.py fails when they differ.

The deck starts from the idle operating point, sends a pulse at 1 us and a
second pulse 10 us later, and runs both pulse widths, 200 ns and 2 us, through
alterparam. A mismatch sample keeps its draw across the two runs. Each figure
is printed once per run under its own name, because a row with samples reads
exactly one value of its figure from each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - charge_first_fc, charge_first_long_fc
     - charge of the first pulse at the replica synapse, 200 ns and 2 us wide,
       the integral of its drain current from the falling edge to the next
       rising edge less the idle current
   * - charge_fc, charge_long_fc
     - the same for the second pulse
   * - charge_change_pct
     - change between the widths, the worse of the first and the second
       pulse
   * - tau_us, tau_long_us
     - decay time constant from the slope of ln I, 1 us and 3 us after the
       falling edge of the second pulse, for each width
   * - vsyn_step_mv, vsyn_step_long_mv
     - VSYN 30 ns after the falling edge of the second pulse, with the leak
       ramp from 30 ns to 80 ns extrapolated back to the edge, less VSYN
       2 ns before the edge, for each width
   * - static_ua
     - supply current before the first pulse, the bench's reference currents
       counted
   * - settle_first_mv, settle_train_mv
     - VSYN at the end of the 200 ns pulse less VSYN at the end of the 2 us
       pulse, for the first and the second pulse, which shows how far the
       short pulse is from settled

The measurements are tested in tests/test_presyn_bench.py against a stand-in
cell whose VSYN follows a known waveform, with hand values for the charge,
tau, the step, the change and the settling figures.

Rows
----

Every figure of the bench that a row holds is listed in signoff/driver.toml
and spec/driver.yaml. The four charge figures are held to the 200 to 400 fC
window at the nine corners, the change to 5%, both time constants to 1.5 us
and both steps to 2 mV. Two rows run 40 fixed-seed mismatch samples at
tt_27. presyn_charge_mismatch holds the sigma over the mean of charge_fc to
0.05, the presynapse share of row 6. presyn_pulse_width_mismatch holds
charge_change_pct to 5% in every sample, since a sample with a low I_charge
settles late.

Matching
--------

The charge is I_peak * tau, so each mismatch term enters as a relative error
of the peak current or of the leak current. The threshold mismatch of a
device is 7 mV*um (NMOS) or 4.5 mV*um (PMOS) over the square root of its
area, the delvto parameter of the kit's mismatch library, and the current
factor adds 0.5% (NMOS) or 0.4% (PMOS) over the same root. The estimate below
takes the gm/ID of each device from an operating point of the schematic at
tt_27 and n*U_T = 40 mV for the replica in the decay.

.. list-table::
   :header-rows: 1

   * - Term
     - Devices
     - Threshold sigma
     - Sensitivity
     - Charge sigma
   * - I_charge
     - reference unit against eight sink units, 10 um2 each
     - 7 mV * sqrt(1/10 + 1/80) = 2.35 mV
     - gm/ID = 5.96 /V, and 0.17% of current factor
     - 1.41%
   * - M_in against M_mir
     - replica of 20 um2 against three units of 20 um2
     - 4.5 mV * sqrt(1/20 + 1/60) = 1.16 mV
     - 1 / (n*U_T) = 25 /V
     - 2.90%
   * - I_leak
     - two reference units against three leak units, 40 um2 each
     - 4.5 mV * sqrt(1/80 + 1/120) = 0.65 mV
     - gm/ID = 23.0 /V
     - 1.49%
   * - sum
     - root of the sum of squares
     -
     -
     - 3.55%

The rows of the extracted layout of commit e03fd22 gave the following at
tt_27.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - presyn_charge_mismatch
     - presyn_pulse_width_mismatch, worst sample
   * - hand estimate
     -
     - 0.0355
     -
   * - ``signoff run signoff/driver.toml``, default seeds
     - 40
     - 0.0354
     - 0.502%
   * - ``signoff sim signoff/driver.toml presyn --corner tt_27 --seed 9090``
     - 40
     - 0.0339
     - 0.487%
   * - ``signoff sim signoff/driver.toml presyn --corner tt_27 --seed 4242 --samples 200``
     - 200
     - 0.0368
     - 0.542%

The estimate of a sigma from 40 samples has a standard error of about 11%,
and from 200 samples of about 5%, so the three draws agree with each other
and with the hand estimate.

The reference and sink of the first presynapse, a 1 x 2 um reference copied
ten times by a 10 x 2 um sink, ran at a gm/ID of 19.3 /V (the gm/ID table at tt, 27 C and 100 nA). By the
same sum they give 10.0% for I_charge alone and 10.5% in all, against 9.9%
and 12.7% measured at review. The thesis notes the same sensitivity of the
improved presynapse to the charge current mirror (Circuits and Systems for a
Spiking Neuromorphic Network in 28 nm CMOS, section 3.2.2).

Layout
------

retab/layout/presyn.py draws the layout from the netlist that the sizing file
renders, with the kit's SG13_dev PCells, so one change of a size moves both.
The PMOS devices stand in one row above a routing channel and the NMOS devices
in one row below it, and the cmim units lie over the rows. The rows, the
channel with its lanes and shields, the straps and the placement of cmim units
are shared layout parts in retab/layout/rows.py, which the buffer and bias
layouts are to reuse.

Each row starts at its left end with the phase generator, so that its nets
stay short, and the switches that it drives follow. The devices on the
sensitive nets VSYN, D, ILEAK, IREF and REF_LOW come next, in the order of
their nets. Each sensitive net runs on a lane of its own between two supply
lanes, and each strap of a device on a sensitive net has a supply strap on
either side. Where such a strap crosses the lane of another sensitive net, it
hops to the next metal under a supply patch that joins the straps beside it.
VSYN and D, which load the hold node and the mirror, stand 1.3 um from their
shield straps and 2 um from their shield lanes, centre to centre.

Devices of 10 um and longer, the charge units, the leak units, the boost and
the two delay sources, are turned so that their length runs across the row.
Turned devices of one size and gate share one poly gate, which is contacted
left of the first unit. Turned and upright devices stand on taps of their
own, and a group of devices that reach more than 18 um from its tap has a
tap down each side, because the latch-up rules of the kit ask for a tie
within 20 um of every active.

.. list-table::
   :header-rows: 1

   * - Matched group
     - Row
     - Drawn as
   * - charge reference and sink
     - NMOS
     - eleven turned 0.5 x 20 um units at a pitch of 1.1 um on one gate, in
       the order dummy, four sink units, reference, four sink units, dummy
   * - leak mirror
     - PMOS
     - seven turned 4 x 10 um units at a pitch of 4.6 um on one gate, in the
       order dummy, leak, reference, leak, reference, leak, dummy, so that
       the leak and the reference units share their centroid
   * - M_mir
     - PMOS
     - the twelve 5 x 1 um fingers of the three mirror units as one device,
       as M_in stands in the row, with a dummy finger 0.6 um from each end
   * - steering switches
     - NMOS
     - steer_mirror and steer_dummy 0.6 um apart, between two dummies whose
       terminals are tied to VSS, with the straps of steer_mirror left of
       its dummy

The dummies of the charge units and the leak mirror are units of the group
with their gates on the group's gate and their drains and sources on the
supply. The dummies of M_mir and of the steering switches have all their
terminals on the supply. All of them are in the netlist, so LVS holds them
to the layout. sizing.load() orders the leak and reference units so that the
row reads the same from either end, which needs one unit size for both and at
most one odd count.

Each cmim unit lies over the row whose supply its bottom plate joins: the
hold capacitor and the leak capacitor, tied to VDD, over the PMOS row, and
the tail, steer and boost capacitors, tied to VSS, over the NMOS row. Its MIM
starts 1.92 um from the channel's edge. The top plate comes down on a
TopMetal1 feed to a Metal5 island on a pin of its net near the channel, and
the bottom plate joins the row's tap through a via stack, or through a Metal5
tongue where the tap stands above the plate. No Metal5 but the plates lies
under a MIM, so the bottom plate shields the top plate from the devices and
straps below it. The leak capacitor units are 48 x 14 um, so that they fit
over the PMOS row.

The table gives the size and the wiring of the layout of commit e03fd22.
The area is the figure retab_presyn.area_um2 of the sign-off run of
``make check``, and the wiring was printed by ``make wiring`` from the
netlist that the same run extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - box
     - 116.45 x 63.27 um, 7,368 um2, held to 8,000 um2 by presyn_area
   * - wiring on D
     - 36.56 fF, 23.54 fF to VDD and 10.18 fF to VSS, at most 0.34 fF to
       any other net (STEER)
   * - wiring on VSYN
     - 17.90 fF, 12.13 fF to VDD and 4.01 fF to VSS, 1.29 fF to ILEAK,
       0.18 fF to D, 0.16 fF to HOLD and 0.14 fF to INB
   * - all wiring of the cell
     - 466.4 fF, retab_presyn.wiring_fF

At the review of the first layout, with its long devices along the rows and
its cmim units beside them, the box was 15,542 um2 and D carried 43 fF, 14 fF
of it to VSS. The eight-unit sink of the mismatch rework grew that box to
24,144 um2. VSYN couples most to ILEAK, whose 2 pF make the kick negligible.

Results
-------

The results below are written by ``make results`` from the report of the
last sign-off run, and name that run. The bench also prints static_ua, the
supply current before the first pulse with the bench's 100 nA reference and
the 10 nA leak reference counted, which was 0.910 uA at tt_27 in the same run.
Over the nine corners the four charge figures span 219.3 to 312.1 fC, whose
geometric mean of 261.6 fC is the centre of the presynapse. With the landed
buffer joined to the track 10 ns after the falling edge, the charge lies far
above the window and changes with the pulse width (signoff/pending).

.. include:: presyn_results.rst

Crossings
---------

The rows were also run at the crossings of the operating ranges that the nine
corners leave out: ss and ff at -40 and 85 C with 3.0 and 3.6 V, ss
transistors with bcs passives and ff transistors with wcs passives at -40 and
85 C, and sf and fs at -40 and 85 C. signoff/crossings.toml names them, and
``make crossings`` runs them with the nine corners outside CI. The run below
was made on commit 3c17a8b, and every row held at all 25 corners. The runs
on 617e49e and, at their twenty corners, on e03fd22 gave the same figures.
The charge spans 216.0 fC (ff_m40_3v6) to 318.0 fC (ss_85_3v0), and the
largest change between the widths is 2.08% (ss_85_3v0).

The same run gives the hand estimates of the charge model (doc/models.rst)
beside fresh runs of its deck at the eight crossings with VDD at 3.0 or
3.6 V. There the simulated Q is 0.995 to 1.044 times the hand estimate, and
C_vsyn, tau, n*U_T, I_peak and I_leak are within 2%. The boost is 5 to 11%
longer than by hand, as at the nine corners. The estimate deck runs the
schematic with the wiring allowances of design/driver.yaml on D and VSYN, and
there the first pulse changes by 13.8% at ss_m40_3v0 and 11.4% at
ff_m40_3v0 (24.3% and 19.3% by hand), against 0.87% and 0.77% on the
extracted layout at the same crossings. The allowances leave out the 19 fF
of wiring on BOOST_SLOW, which lengthens the boost on the layout. That this
accounts for the whole difference at these two crossings was not checked
(design review row 25.3). At the other six crossings the simulated change
is 0.17 to 1.6%, 0.70 to 1.69 times the hand figure.

.. include:: presyn_crossings.rst
