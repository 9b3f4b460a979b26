Equation models
===============

The equation models give a hand estimate of each figure of a cell from the
sizing file, the conditions of its bench and the gm/ID tables of
doc/tables.rst. ``retab estimate`` prints each estimate beside a fresh
simulation of the same conditions, so that a model is always seen with its
ratio to the simulator. The models are those of the presynapse charge and of
the buffer's operating point, noise, offset, loop gain and settling.

Each model and each deck that it simulates takes VDD and the temperature from
its corner, as the benches do. The gm/ID tables reach 3.6 V, the highest
supply of the operating range (doc/tables.rst, Swept region), so both models
are solved at both supply ends. ``make crossings`` runs them at the eight
crossings of signoff/crossings.toml with VDD at 3.0 or 3.6 V and adds their
hand figures, beside fresh runs, to doc/presyn_crossings.rst and
doc/buffer_crossings.rst. tests/test_buffer_model.py holds the buffer's bias
node to move by the supply step at 3.0 and 3.6 V, and
tests/test_presyn_model.py holds the peak current of the presynapse within 1%
of its value at 3.3 V at both ends.

Presynapse charge
-----------------

The model follows the charge through the presynapse as the architecture
describes it (Driver operation). While IN is high, the sink draws I_charge
out of D and the hold gate joins D to VSYN, so that VSYN settles to the
source-gate voltage at which M_mir conducts. On the falling edge the hold
gate opens, the replica synapse copies that voltage through the ideal
follower of the bench, and the leak current I_leak pulls VSYN towards VDD, so
that the synapse current decays as exp(-t/tau).

The model is evaluated at each corner of spec/driver.yaml with the tables of
that process and temperature, the cmim figures of its cap case and the rppd
figures of its res case. The gate voltages and operating points of the
devices are solved from the tables.

Currents
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - I_charge
     - sink_units * I_REF, with the 100 nA reference of the bench. The sink
       cascode holds the sink's drains at the level of the reference's, so no
       drain-voltage term is added.
   * - I_PTAT
     - 84 mV * T / 300.15 K over R, the stand-in of the bench for the PTAT
       generator
   * - R
     - R_sh * L / (W + 12 nm) * (1 + tc1 * (T - 27 C) + tc2 * (T - 27 C)^2),
       with R_sh at the corner's res case and tc1 and tc2 read from the
       kit's model files. The rppd subcircuit widens the drawn width by 6 nm
       and its r3_cmc card by another 6 nm. The end contacts, 140 ohm in all,
       are left out.
   * - I_leak
     - 0.05 * I_PTAT * leak units / reference units * (1 + (gds/ID) * (V_SD
       of the leak units - V_SG of the reference)), with gds/ID at the mean of
       the two drain voltages
   * - I_peak
     - (I_charge - I_leak) / mirror_units * (1 + (gds/ID) * (V_SD of the
       replica - V_SG of M_mir)). M_mir carries I_charge less I_leak, which
       the hold gate passes into D while the pulse is high.

Hold node
~~~~~~~~~

C_vsyn is the sum of every capacitance on VSYN after the hold gate opens, at
the level of VSYN in the middle of the tau window, 2 us after the falling
edge.

.. list-table::
   :header-rows: 1

   * - Term
     - Taken as
   * - hold capacitor
     - the cmim units at the area and perimeter figures of the corner's cap
       case
   * - buffer input
     - cgd + cgb + cgs * (1 - A) of the bench's buffer device, at the
       operating point where its 0.25 uA tail sets its gate-source voltage,
       with A = gm / (gm + gmb + gds), the gain of its source follower
   * - leak drains
     - cdd of the leak units at V_SD = VDD - VSYN
   * - hold gate
     - cdd of the hold gate with its gate at VDD, which is the junction and
       overlap of its VSYN terminal
   * - hold dummy
     - cgs + cgd and both junctions of the VSYN-side dummy, whose gate is at
       VSS after the edge
   * - wiring
     - the allowance on VSYN of the entry wiring of design/driver.yaml

Note that the buffer device adds more than its gate-to-bulk capacitance. At
tt, 27 C its cgb is 194 fF, and the drain overlap and the part of cgs that
the follower does not bootstrap add 47 fF.

Decay and charge
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - n*U_T
     - 1 / (gm/ID) of the replica at the current I_peak * exp(-2 us / tau),
       the middle of the tau window, at its drain voltage of the bench
   * - tau
     - n*U_T * C_vsyn / I_leak
   * - Q
     - I_peak * tau
   * - V_q
     - n*U_T * I_peak / I_leak
   * - spread
     - the largest Q over the smallest Q of the nine corners, with the corner
       of each
   * - follower lag
     - exp(tau_cl * I_leak / (C_vsyn * n*U_T)), with tau_cl the closed-loop
       time constant of the buffer at quiescent bias into the track, which
       the buffer model gives at each corner (Loop gain and settling below),
       or the value of ``--tau-cl`` at every corner
   * - centre
     - the geometric mean of the largest and the smallest Q with the lag,
       against 283 fC, the geometric mean of the 200 to 400 fC window

The n*U_T of the decay changes with the current. The model takes it in the
tau window, so its tau is that of the bench, and Q = I_peak * tau leaves out
the larger n*U_T of the first part of the decay, where the replica is in
moderate inversion. The simulated Q is therefore 1.7% above the model at
tt, 27 C.

Settling from idle
~~~~~~~~~~~~~~~~~~

The first pulse after idle must pull D and VSYN from VDD down to VDD - V_SG,
where V_SG is the source-gate voltage of M_mir at its settled current I_set =
I_charge - I_leak. The node capacitance C is C_vsyn with the D side, the gates
and drain of M_mir, the drains of the steering switch and the boost devices,
the D-side hold dummy and the wiring allowance on D.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - boost length t_b
     - the time that the delay source, a long NMOS with its gate at VDD,
       takes to pull BOOST_SLOW from its starting level to the trip point of
       boost_late, integrated over the table's current
   * - boost current
     - the boost devices at V_GS = VDD and V_DS = VDD - V_SG / 2, the middle
       of the slew
   * - mirror time constant t0
     - C * n*U_T / I_set, with n*U_T of M_mir at I_set
   * - slew
     - the time to come within 5 mV of the settled level
   * - first pulse change
     - the change of the charge of a 200 ns first pulse against a settled
       one, exp(error at the falling edge / n*U_T) - 1

The boost and the sink pull the node at I_pull = I_boost + I_charge - I_leak,
while the diode conducts little until V_SG is reached, at t_r = C * V_SG /
I_pull. Let x be the excess of the node's source-gate voltage over V_SG in
units of n*U_T. With the diode in weak inversion, dx/dt = (I_pull / I_set -
e^x) / t0, which has a closed form in e^-x above the settled level and in e^x
below it.

When t_r is shorter than t_b, the boost drives the node past V_SG towards the
level at which the diode takes I_pull, e^-x = 1/r + (1 - 1/r) * exp(-r * (t_b
- t_r) / t0) with r = I_pull / I_set, and the diode then relaxes the
undershoot with the sink alone, e^-x = 1 - (1 - e^-x_b) * exp(-(t - t_b) /
t0). When the boost ends first, the node stands u_b = (V_SG - I_pull * t_b /
C) / n*U_T short of the settled level, and the sink closes the gap as e^u - 1
= (e^u_b - 1) * exp(-(t - t_b) / t0), which is a slew at I_set / C while u is
large and an exponential with t0 at the end.

The starved stage that times the boost holds the node between its NMOS and the
delay source at VSS while idle. When the stage switches, that node rises to
about 2 V and takes its charge from BOOST_SLOW, mostly the drain side of the
channel of the 0.9 x 20 um delay source. The model counts that charge as the
drain charge of the delay source, integrated over the table's cdd, and puts
it at 44 fC at tt, 27 C, so that BOOST_SLOW starts its ramp 0.35 V below VDD.
A first version of the model that left it out gave a boost 10 to 16% longer
than the simulation at the nine corners.

Long devices
~~~~~~~~~~~~

The boost devices and the delay sources are 20 um long, inside the 40 um
that the tables reach, and are looked up at their own length. A device longer
than the longest length of the tables is taken at that length with its
current scaled by the ratio of lengths, which holds for long devices in strong
inversion, and with its junction and overlap capacitances as they are there.
Before the tables reached 40 um, the 20 um devices were taken at 10 um in this
way. The boost estimates were then 0.25 to 0.73% shorter than in the table
below, and the first-pulse change at ss_m40 came out at 7.8% where it is now
8.8%. A direct operating point of a 0.9 x 20 um NMOS at V_GS = 3.3 V and
V_DS = 2 V at tt, 27 C gave 14.33 uA, the table at 20 um 14.11 uA and the
halved 10 um figure 14.14 uA.

Command
-------

.. code-block:: console

   $ retab estimate presyn
   $ make estimate

``retab estimate presyn`` evaluates the model at every corner first, so that a
missing or garbled table, a sizing entry that is missing or garbled, a device
outside the table's grid or an unknown kit stops it before any simulation
with a message that names the file. It then renders the netlist from the
sizing file into build/estimate/retab_presyn.spice and runs
benches/presyn.sp on it at each corner by batch ngspice, in a folder of its
own under build/estimate/ with the kit's .spiceinit and one ngspice thread.
The number of parallel runs is the number of cores unless ``--workers`` is
given, and a progress bar counts the finished corners. ``make estimate`` runs
it with the gm/ID tables of build/tables, which it sweeps at the sign-off
grid when no set has been built, and writes the table below.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--sizing``
     - the sizing file, design/driver.yaml unless given
   * - ``--tables``
     - the folder of gm/ID tables, build/tables unless given
   * - ``--workers``
     - the number of parallel ngspice runs
   * - ``--tau-cl``
     - the closed-loop time constant of the follower in ns at every corner,
       0 for the ideal follower of the bench, and the buffer model's at each
       corner unless given
   * - ``--corners``
     - the corners to run, separated by commas, all unless given
   * - ``--configuration``
     - a signoff configuration, such as signoff/crossings.toml, whose corners
       with those of the files it includes are run in place of the nine of
       spec/driver.yaml
   * - ``--record``
     - the JSON Lines record, build/estimate/records.jsonl unless given
   * - ``--rst``
     - also write the table for this document
   * - ``--summary``
     - compare only the model's summary figures in the ``--rst`` table, as
       the crossings documents do
   * - ``--commit``
     - the commit that the ``--rst`` table names as the tree that ran

The deck of each corner is the presyn bench with the corner's supply,
libraries and temperature, the wiring allowances of the sizing file as capacitors from D
and VSYN to VDD, and measures of its own in the 200 ns run: the leak current
as the sum of the drain currents of the leak units, the sink current 2 ns
before the falling edge, VSYN and the synapse current over the tau window,
the synapse current 30 ns after the falling edge, and the width of BOOST. The
2 us run adds the lowest VSYN of the first pulse and the time at which it comes
within 5 mV of its settled level. The simulated counterpart of each figure is
computed from them as below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated as
   * - C_vsyn
     - I_leak * 2 us over the rise of VSYN between the centres of the two
       windows of the tau measure
   * - n*U_T
     - the rise of VSYN between the same centres times tau over 2 us
   * - I_peak
     - the synapse current 30 ns after the falling edge less the idle current,
       times exp(30 ns / tau)
   * - tau, Q, first pulse change
     - the bench's tau_us, charge_fc and change_first
   * - undershoot
     - the settled level less the lowest VSYN of the first pulse, zero when
       VSYN does not pass the settled level

Each run appends one line to the record, whether it succeeds or not. The line
holds the command, the sizing file with its hash and sizes, the corner, the
netlist with its sha256, the kit's release and model hash, the ngspice
version, the tables, the bench, the corner's tau_cl with where it comes
from, the run folder, the time and a status: ok, ngspice error or
unmeasured. A run that succeeds adds every
figure that the deck printed, the simulated values, the hand estimates and
the terms of C_vsyn. An ngspice error or a figure that is missing or printed
twice fails the command with a message that names the log. The command
prints the tau_cl of each corner and where it comes from, and the ``--rst``
table gives it in a table of its own.

Results
-------

The table below was written by ``make estimate`` on the presynapse sizes of
commit 54a7332, which later commits leave unchanged, with the sign-off tables
of doc/tables.rst, which give the same figures at these corners as the full
tables. At every corner the hand estimates of C_vsyn and tau agree
with the simulation within 1.8%, those of n*U_T, I_peak and I_leak within
1.3%, and Q within 4.3%. The model and the simulation put the largest Q at
ss_85 and the smallest at ff_m40, and the spread is 1.42 by hand and 1.38
simulated. The settling model is a coarser
one. Its boost length is 6 to 10% short, because the gate delays around the
one-shot are left out, and its first-pulse change is within a factor of 2 of
the simulation at every corner where that change is 1% or more except
ss_m40, where it gives 8.8% against 3.3%. At ss_85 it has the boost reach the
settled level, which the simulation does not. tests/test_presyn_model.py lists
both as misses. At ff_27 and ff_m40, the fast corners where the change is
largest, it is held within a factor of 1.5 either way.

The committed boost capacitor ends the boost before VSYN reaches its settled
level at every corner, so the undershoot branch of the settling model is
compared on two other sides of that capacitor at tt_27. A run of
tests/test_presyn_model.py on commit 2e6abc7 with the full tables gave, with
a side of 11 um, a slew of 15.2 ns by hand against 21.7 ns and an undershoot
of 128.1 mV against 107.4 mV. With 14 um the slew was 15.2 ns against 21.8 ns
and the undershoot 139.6 mV against 210.0 mV. The longer boost holds D at its
floor, where M_mir carries the boost current in moderate inversion and the
weak-inversion model falls short, and the test lists that case as a miss.

With the ideal follower of the bench the charge is centred at 248 fC, 0.88
of 283 fC. The model alone, evaluated in a scratch run with tau_cl = 126 ns,
the figure of the architecture, gives lag factors from 1.12 at ss_85 to 1.18
at ff_m40, a centre of 284.8 fC and a spread of 1.35, since the lag is
largest where the charge is smallest. With the tau_cl that the buffer model
gives at each corner, from 91 ns at ff_85 to 116 ns at ss_m40, the lag
factors run from 1.103 at ss_85 to 1.144 at ff_m40, the centre is 278.6 fC,
0.985 of 283 fC, and the spread with the lag is 1.372 (``make estimate``,
doc/models_presyn.rst). The lag treats the buffer as linear. It does not
describe the landed buffer joined to the track, whose undershoot after the
join puts the charge far above the window.

The lag factor is compared with a run of the deck of tt_27 in which BUF
follows VSYN through an RC of 126 ns once the track is released, and without
lag while TRACK_HELD is high, since the buffer is boosted during the pulse.
On the netlist of commit 2e6abc7 (sha256 95b478fc65e3) that run gave 285.3 fC
against 253.8 fC with the ideal follower, a factor of 1.124 against the
model's 1.144. The run falls short because its lag builds up over tau_cl
after the release, while the current is largest. In a scratch run on the same
netlist, an RC that also lagged the fall of VSYN during the pulse lowered the
charge to 244.8 fC instead, because BUF then starts the decay above VSYN.

A scratch run of the deck of tt_27 on the netlist extracted from the layout
(GDS sha256 f9e764e8b0c6, without the allowances) gave C_vsyn 371 fF, I_peak
270.0 nA, tau 0.964 us and Q 262.5 fC, so the extracted layout carries some
12 fF more on VSYN than the schematic with its allowance.

Note that the first-pulse change of these runs of the schematic, up to 3.8%
at ff_m40, is larger than that of the extracted layout. The 19 fF of wiring
that the layout puts on BOOST_SLOW lengthens the boost there, and the
allowances of the sizing file cover only the ports D and VSYN, which a bench
can load.

.. include:: models_presyn.rst

Buffer operating point, noise, offset and loop gain
---------------------------------------------------

The buffer model solves the operating point of retab_buffer (doc/buffer.rst)
by hand from the gm/ID tables, in unity gain at the static input of the noise
bench, VDD - 0.45 V, with IN low and the bias current of the bench,
50 nA * T / 300.15 K. From that point it gives the noise, the offset, the
static current and the time for which the boost outlasts IN, and from the same
point with IN high the current while boosted. At the level of the loop bench
it gives the loop gain, tau_cl and the settling of the step bench. It is
evaluated at every corner of spec/driver.yaml with the tables of its process
and temperature.

Operating point
~~~~~~~~~~~~~~~

Each current is its mirror ratio at the table current of its own drain
voltage, each node the sum of the gate voltages that set it, solved by fixed
steps where a node and a current depend on each other.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - V_SG of the bias
     - the gate voltage at which bias_diode, drain on gate, carries the bias
       current
   * - PMOS sources
     - the table current of each source at that V_SG and at its own drain
       voltage: cascode_n_source, class_n_source, tail_p and the fold sources
   * - CASCODE_N, CASCODE_P
     - the two diode voltages of each stack at its current, the upper one at
       the source-bulk voltage that the lower one gives it
   * - CLASS_N, CLASS_P
     - V_GS of output_n_replica plus that of class_n_stack at the class
       source's current, and VDD less the two PMOS diodes on class_p_sink
   * - SWITCH_GATE
     - the same two NMOS diodes on the current switch's own gate stack, a
       copy of the class-AB stack that the boost leaves alone
   * - TAIL_P
     - SWITCH_GATE plus V_SG of the current switch at the tail current
   * - input device
     - half the tail current, at the V_GS whose source, VSYN - V_GS, gives
       the source-bulk voltage that the table needs
   * - branch current
     - fold source current less that of one input device, which the fold
       sink and both cascodes carry
   * - UPPER_OUTPUT, LOWER_OUTPUT
     - CASCODE_P plus V_SG and CASCODE_N less V_GS of the output branch's
       cascodes at the branch current. The drain voltage of each is first
       taken as 0.3 V and then as the distance to GATE_P or GATE_N, and the
       summing stage is solved again, since the output devices' gates leave
       the cascodes near the edge of saturation.
   * - output current
     - the current at which class_n, with its gate at CLASS_N over GATE_N =
       V_GS(output_n), and class_p, with its gate at CLASS_P under GATE_P =
       VDD - V_SG(output_p), together carry the branch current
   * - limit_sense
     - the table current of output_p_replica at the V_SG of output_p, with
       its drain at LIMIT, where limit_sink, gated by CLASS_N_LOW, takes the
       same current. limit_sink pulls LIMIT to within a few mV of VSS, which
       the model takes at 0.05 V, the lowest drain voltage of the tables.
   * - supply, IN low
     - the bias, the five bias branches, the tail, both fold sources, the
       output current and limit_sense
   * - supply, IN high
     - the same at the operating point with IN high, at which each fold
       source and the class-AB stack source has its boost device beside it,
       adding the table current of the boost device's own size at the same
       gate and drain voltages, and each fold sink shares the branch current
       with its boost sink at one gate voltage. The tail is never boosted.
   * - boost after the falling edge
     - the time that the starved stage extend takes to pull EXTEND from VDD
       to the trip point of drive_off, by the method of the presynapse's
       start boost above

The W/L of the boost devices raises the fold sources fivefold and the
class-AB stack elevenfold. Scaling the currents with IN low by those ratios
put the supply with IN high 7% above the static bench at ff_m40, since the
output current rises by 10.1 to 10.5 times, so the boost devices are looked
up at their own sizes, which gives 17.95 uA against 18.05 uA simulated at
tt_27.

Noise
~~~~~

The input-referred density is the sum of the drain noise currents of the
summing stage over the square of the gm of one input device, gm1:

    S_in = [2 S(input) + 2 S(fold source) + 2 S(fold sink)
            + (S(class_n) + S(class_p)) * ((gm_on - gm_op) / (gm_on + gm_op))^2] / gm1^2

S is the table's sid plus sfl / f at each device's operating point, and gm_on
and gm_op are the gm of the two output devices. The class-AB devices carry
their noise between the two output gates, which moves the output only by the
difference of the two output devices' gm. The white part is integrated over
the band of 1 kHz to 1 MHz and the flicker part as sfl * ln(1000). Each term
is given alone with its flicker, and the flicker of the pair and loads
together.

The tables hold the channel noise and the flicker of each device, not the
induced gate noise of PSP or its correlation with the channel noise, which
.noise counts. The simulated share of each group is the root sum of squares
of its devices' contributions to the output noise, referred to the input by
the ratio of the two integrated totals, and it includes those terms.

Offset
~~~~~~

    sigma^2 = sum over the pair, the fold sources and the fold sinks of
              2 * ((A_VT / sqrt(W L)) * gm + (A_beta / sqrt(W L)) * I_D)^2 / gm1^2

where the two parts of each term add in quadrature, and A_VT and A_beta are
the threshold and current-factor constants of the kit's
sg13g2_moshv_mismatch.lib, 7 mV*um and 0.5%*um for NMOS and 4.5 mV*um and
0.4%*um for PMOS. The fold sources and sinks together are the loads, which
the plan allows 0.4 mV at tt_27 (architecture, Buffer offset), and the
estimate reports a sizing that gives more, or whose NMOS input devices have
less than 300 um2 each.

Loop gain and settling
~~~~~~~~~~~~~~~~~~~~~~

The loop gain is taken at the level of benches/buffer_loop.sp, VSYN = VDD -
V_SG(I_peak), with V_SG that of a synapse_input device as a diode at the
bench's ipeak of 267 nA. It is evaluated in the two cases of the stability
rows, the light load of 0.1 pF with IN high and the full load of the track
with IN low. With IN high the operating point is the boosted one above.

    T(s) = gm1 * (1 - s/z) * (1 + M(s)) / 2 / (s * Cc) / (1 + s/p2) * (1 + s/zc) / (1 + s/pc)
    M(s) = 1 / (1 + s/pm)

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - gm1
     - gm of one NMOS input device at half the tail, which the boost does
       not change
   * - Cc
     - 2 (Cf + Cs) with IN low and 2 Cf with IN high, with Cf the cmim of
       compensation_capacitor and Cs that of switched_capacitor at the
       corner's cap case
   * - pm
     - gm of fold_sink_mirror, with its boost sink beside it while boosted,
       over the cgg of both fold sinks and both boost sinks, whose gates are
       always on MIRROR. Above pm half of the signal reaches the output.
   * - z
     - gm1 / Cx, with Cx = (cgg - cgb) / 2 of the input device, a
       right-half-plane zero of its gate-drain coupling
   * - p2
     - gm_out * Cc / (Cg * CL + Cc * (Cg + CL)), the output pole of two-stage
       pole splitting, with gm_out and Cg the sums of gm and cgg of output_n
       and output_p, and CL the load with the cgg of the input device on FB
       and, with IN high, the two switched capacitors parked at the rails
   * - zc and pc
     - gm_c / (Cc / 2) and gm_c / (Cx + cgg of the cascode), with gm_c the
       gm of cascode_p_output. The Miller current of each side reaches its
       gate node through that cascode, which gives a left-half-plane zero
       in place of the right-half-plane zero of plain Miller compensation,
       and a pole at the cascode's source node.
   * - unity-gain frequency
     - f at which abs(T(j 2 pi f)) = 1, by bisection on the logarithm of f
   * - phase margin
     - 180 degrees plus the phase of T there, summed over its factors so
       that it does not wrap
   * - tau_cl
     - 1 / (2 pi f_unity) with IN low into the track
   * - slew time
     - 0.9 * drop / SR, with SR = I_tail / (2 Cf) and the 0.7 V drop of
       benches/step.sp
   * - step time constant
     - 1 / (2 pi f_unity) with IN high into 0.1 pF
   * - settling time
     - the slew time plus the step time constant times ln(0.1 * drop /
       0.5 mV)

The 200 ohm of the track is neglected, since with 1.05 pF it puts a zero
near 760 MHz. The model takes every capacitance from the tables, which count
the overlap capacitances of each device. The operating point that ngspice
prints for the PSP devices leaves the overlaps out, so that Cx of the input
device is 59 fF there against 95 fF in the tables at tt_27, and the zero z
lies near 18 MHz with the printed values against about 10 MHz with the
tables.

Note that the step bench starts from the idle state, with VSYN at VDD, while
the model takes the loop at the level of the loop bench and the boosted
operating point throughout.

Command
~~~~~~~

.. code-block:: console

   $ retab estimate buffer
   $ make estimate

``retab estimate buffer`` evaluates the model at every corner first, then
renders the netlist into build/estimate_buffer/retab_buffer.spice and runs in
a folder of its own for each corner the noise bench with the per-device noise
of its .noise line and an operating point of the devices of the table, the
static bench, a transient of the noise bench with a 200 ns pulse on IN that
measures how long BOOST outlasts it, and benches/buffer_loop.sp and
benches/step.sp with the corner's supply and libraries. The static bench gives the supply currents with
IN low and high, and its figures with the input at VDD, which have no hand
counterpart, are given in a table of their own. It also runs the offset bench
with the kit's mismatch models at tt_27 for seeds 1 to 40, each seed set by
``.option seed``, when tt_27 is among the corners run. Without it the hand
offset is still given and no sample is run. The simulated tau_cl is 1 / (2 pi
unity_gain_full_mhz) of the loop bench, and the step bench gives slew_ns,
time_constant_ns and settle_ns from BUF's distance to its own level at the
end of the 1 us run, the fall of that distance from 10 mV to 1 mV and the last
time it exceeds 0.5 mV. A standing offset of BUF against VSYN with IN high
therefore does not hide them, and settling_error_mv shows it. The loop figures are compared with the agreement
of the stability model, the phase margin within 10 degrees and the unity-gain
frequency within a factor of 1.5 either way, and a margin or frequency that is
not a positive number cannot be compared and fails. The options are those of
``retab estimate presyn`` without ``--tau-cl``, and the record is
build/estimate_buffer/records.jsonl unless ``--record`` is given. Each run
appends a line with the same fields as the presynapse's, and a missing,
garbled or twice printed figure fails the command with a message that names
the log.

Results
~~~~~~~

The table below was written by ``make estimate`` on the netlist with sha256
576769acd85b, which the sizing file of this commit renders, with the tables
that it names. The hand operating point agrees with the simulation within
0.4% on every node, within 4% on every current but that of class_p, and
within 11% on every gm but that of class_p. class_p carries the small share
of the branch current that the two translinear loops leave it, and the model
misses it by up to 9% in current and 19% in gm at -40 C, which
tests/test_buffer_model.py lists where it runs. The noise model is 7 to 10%
under .noise at every corner, within the factor of 1.5 that
tests/test_buffer_model.py holds at tt_27 and tt_85. The difference is the
induced gate noise of the 300 um2 input devices and of the loads. The offset
model gives 0.677 mV at tt_27, of which the loads give 0.363 mV, and the 40
samples of the same run 0.659 mV. A hand value of the loads from the kit's
constants and the simulated gm and current of the fold source and sink gave
0.345 mV on the cell before the pulse-time setting (scratch run of ``retab
estimate buffer`` at tt_27 on commit 2e6abc7).

The class-AB term of the noise model, 4.56 uVrms by hand against 2.32 uVrms
simulated at tt_27 in the same run, misses the factor of 1.5 since the
output devices of 12/1 and 6/1 um leave the difference of their gm small,
and the model weighs the floating pair's noise by that difference squared.
It is under 5% of the total in power, and tests/test_buffer_model.py lists
the miss.

The loop model is compared with the loop and step benches by the run of
``make estimate`` that wrote the table below, on the netlist with sha256
576769acd85b, which has the switched Miller capacitors, the output current
limit and the current switch's own gate stack, with the sign-off tables of
doc/tables.rst. The unity-gain frequency agrees within 0.94 to 1.01 times at
every corner in both cases, and tau_cl, 91 to 116 ns by hand, within 5%. At
tt_27 the model gives 41.6 degrees at 3.93 MHz with 0.1 pF and IN high,
against 48.9 degrees at 3.94 MHz, and 51.3 degrees at 1.52 MHz with the track
and IN low, against 55.6 degrees at 1.53 MHz. The hand phase margin lies 2.5
to 11.1 degrees below the bench's in the light case, which misses the 10
degrees at ff_m40 only, and 3.7 degrees above to 5.8 degrees below in the
full case. Without the zero and pole of the cascode the full case lay 4.5 to
11.3 degrees below the bench at every corner. With the printed operating
point of ngspice in place of the tables, which leaves the overlap
capacitances out, the right-half-plane zero of the input device moves from
about 10 MHz to about 18 MHz, so most of the remaining difference in the
light case lies in that overlap, which the tables count in full.

The slew time by hand is 7 to 31% longer than the step bench's, 47% at
ff_85. The simulated time constant of the step is 1.36 to 1.46 times the
model's at every corner but ff_85, where it is 2.62 times, since the
boosted buffer still drifts there towards a standing offset of 0.75 mV
against VSYN. The simulated settling time is 1.05 to 1.35 times the model's.

.. include:: models_buffer.rst

Code
----

The models are the package retab.models. retab/models/presyn.py holds the
presynapse charge model and retab/models/buffer.py the buffer model, each
with the deck edits and the reading of the figures of its own benches.
retab/models/common.py holds what the models share. These are the reading of
a bench's parameters and the one-time edits of its text, the table lookups of
whole devices and the delay of a starved stage, which times both the start
boost of the presynapse and the boost extension of the buffer. Also shared
are the netlist that each estimate renders, the JSON Lines record with the
versions of the kit, ngspice and the tables, and the table of each hand
figure beside its simulated value. Each deck runs in a folder of its own with
the kit's .spiceinit and one ngspice thread (retab/ngspice.py). The bias
model belongs in the same package.

Tests
-----

tests/test_presyn_model.py and tests/test_buffer_model.py run the two commands
at the corners that their checks need, not at all nine, so that the tests
stay within the CI budget of README.md. The presynapse tests run at tt_27
and at ss_85 and ff_m40, the corners of the largest and the smallest Q in the
tables above. The buffer tests run at tt_27 and tt_85, the corners of the
noise agreement that the specification names, and at ss_85 and ff_m40. Every
test that holds a figure at a corner names the corner in its id. The tables
for these corners are swept into build/model_tables/ once per test session,
unless build/tables/ already holds them.

Beside the comparison of each figure at its tolerance, the presynapse tests
hold the first-pulse change within a factor of 1.5 at ff_m40, and at ff_27
with all nine corners. They run the deck of tt_27 once more with the lagging
follower above, within 10% of the lag factor and 25% of its logarithm, and
the estimate at tt_27 with boost capacitor sides of 11 um and 14 um, whose
slew and undershoot must agree within a factor of 1.5 either way. The buffer
tests hold each of the five noise groups at tt_27 within 1.5 and the
offset of the loads within 10% of the hand value above.

The buffer tests run the loop and step benches once each, at tt_27 only, in
the fixture that the other buffer tests share. They hold the loop model to
the agreement above in both cases of the rows, tau_cl and the step's slew
time and time constant within a factor of 1.5, and the loop gain by hand in
closed forms that a factor of 2 or a zero of the wrong sign would fail. The
presynapse tests hold the tau_cl that ``retab estimate presyn`` takes to the
buffer model's at each corner.

``make estimate`` runs all nine corners, and ``pytest --all-corners`` runs
the model tests at all nine, where the listed misses at tt_m40, ss_m40 and
ff_27 apply as well.
