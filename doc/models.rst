Equation models
===============

The equation models give a hand estimate of each figure of a cell from the
sizing file, the conditions of its bench and the gm/ID tables of
doc/tables.rst. ``retab estimate`` prints each estimate beside a fresh
simulation of the same conditions, so that a model is always seen with its
ratio to the simulator. The models are those of the presynapse charge and of
the buffer's operating point, noise and offset.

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
       time constant of the follower, zero for the ideal follower of the
       bench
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
     - the closed-loop time constant of the follower in ns, 0 unless given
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
version, the tables, the bench, tau_cl, the run folder, the time and a
status: ok, ngspice error or unmeasured. A run that succeeds adds every
figure that the deck printed, the simulated values, the hand estimates and
the terms of C_vsyn. An ngspice error or a figure that is missing or printed
twice fails the command with a message that names the log.

Results
-------

The table below was written by ``make estimate`` on the presynapse sizes of
commit 54a7332, which later commits leave unchanged, with the full tables of
doc/tables.rst. At every corner the hand estimates of C_vsyn and tau agree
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
largest where the charge is smallest.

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

Buffer operating point, noise and offset
----------------------------------------

The buffer model solves the operating point of retab_buffer (doc/buffer.rst)
by hand from the gm/ID tables, in unity gain at the static input of the noise
bench, VDD - 0.45 V, with IN low and the bias current of the bench,
50 nA * T / 300.15 K. From that point it gives the noise, the offset, the
static current, the current while boosted and the time for which the boost
outlasts IN. It is evaluated at every corner of spec/driver.yaml with the
tables of its process and temperature.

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
   * - TAIL_P
     - CLASS_N plus V_SG of the current switch at the tail current
   * - input device
     - half the tail current, at the V_GS whose source, VSYN - V_GS, gives
       the source-bulk voltage that the table needs
   * - branch current
     - fold source current less that of one input device, which the fold
       sink and both cascodes carry
   * - output current
     - the current at which class_n, with its gate at CLASS_N over GATE_N =
       V_GS(output_n), and class_p, with its gate at CLASS_P under GATE_P =
       VDD - V_SG(output_p), together carry the branch current
   * - supply, IN low
     - the bias, the four bias branches, the tail, both fold sources and the
       output current
   * - supply, IN high
     - the same, with the tail, the fold sources, the class-AB stacks and the
       output current times 1 + (W/L of the boost device) / (W/L of the
       device beside it)
   * - boost after the falling edge
     - the time that the starved stage extend takes to pull EXTEND from VDD
       to the trip point of drive_off, by the method of the presynapse's
       start boost above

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

Command
~~~~~~~

.. code-block:: console

   $ retab estimate buffer
   $ make estimate

``retab estimate buffer`` evaluates the model at every corner first, then
renders the netlist into build/estimate_buffer/retab_buffer.spice and runs in
a folder of its own for each corner the noise bench with the per-device noise
of its .noise line and an operating point of the devices of the table, the
static bench, and a transient of the noise bench with a 200 ns pulse on IN
that measures how long BOOST outlasts it. The static bench gives the supply
currents with IN low and high, and its figures with the input at VDD, which
have no hand counterpart, are given in a table of their own. It also runs the
offset bench with the kit's mismatch models at tt_27 for seeds 1 to 40, each
seed set by ``.option seed``, when tt_27 is among the corners run. Without
it the hand offset is still given and no sample is run. The options are those
of ``retab estimate presyn`` without ``--tau-cl``, and the record is
build/estimate_buffer/records.jsonl unless ``--record`` is given. Each run
appends a line with the same fields as the presynapse's, and a missing,
garbled or twice printed figure fails the command with a message that names
the log.

Results
~~~~~~~

The table below was written by ``make estimate`` on the sizing file of the
commit that adds the buffer, with the full tables of doc/tables.rst. The hand
operating point agrees with the simulation within 2% on every node, within
6% on every current but that of class_p, and within 11% on every gm but that
of class_p. class_p carries the small share of
the branch current that the two translinear loops leave it, and the model
misses it by up to 24% at -40 C, which tests/test_buffer_model.py lists. The
noise model is 13 to 15% under .noise at every corner, within the factor of
1.5 that tests/test_buffer_model.py holds at tt_27 and tt_85. The difference
is the induced gate noise of the 300 um2 input devices and of the loads. The
offset model gives 0.677 mV at tt_27, of which the loads give 0.363 mV, and
the 40 samples 0.569 mV. A hand value of the loads from the kit's constants
and the simulated gm and current of the fold source and sink gives 0.345 mV
(scratch run of ``retab estimate buffer`` at tt_27 on commit 2e6abc7).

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
model and the phase-margin model belong in the same package.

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

``make estimate`` runs all nine corners, and ``pytest --all-corners`` runs
the model tests at all nine, where the listed misses at tt_m40, ss_m40 and
ff_27 apply as well.
