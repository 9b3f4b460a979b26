gm/ID tables
============

The gm/ID tables hold the small-signal operating point of the kit's
thick-oxide devices, sg13_hv_nmos and sg13_hv_pmos, over a grid of finger
width, length and terminal voltages at every process corner and temperature
of the driver. The equation models and the search of the tool read them
through the lookup API below. ``retab tables`` sweeps the devices with batch
ngspice and also measures the cap_cmim capacitance per area and per perimeter.

Building
--------

``make tables`` builds the full set into build/tables/ and then runs
tests/test_tables.py against it. ``make figures`` copies its two plots into
doc/figures/, where they are committed. The tests in CI build the short set
for the table tests, and the sign-off set at the four corners of the model
tests (doc/models.rst, Tests) into build/model_tables/. They never build the
full set.

.. list-table::
   :header-rows: 1

   * - Option of ``retab tables``
     - Default
     - Effect
   * - ``--out``
     - build/tables
     - folder of the tables, the plots and the run folders
   * - ``--grid``
     - full
     - full, signoff for the axes of the full set at tt, ss and ff only,
       or short for tt at 27 C, two finger widths, two lengths and 50 mV
       steps
   * - ``--workers``
     - the cores the process may use
     - parallel ngspice runs
   * - ``--kit``
     - ihp-sg13g2
     - kit folder under ``$PDK_ROOT``
   * - ``--plots``
     - OUT/plots
     - folder of the gm/ID plots

One deck is written per corner and temperature. It holds one single-finger
instance of each device at every finger width and length, with the gate,
drain and source driven from the source node by controlled sources. The deck
sweeps VGS for each pair of VDS and VSB of the swept region in turn and
writes one binary raw file per pair. Each deck runs by batch ngspice in its own folder under
OUT/runs/, with the kit's .spiceinit copied beside it, one ngspice thread and
``PDK=ihp-sg13g2``. The raw files are deleted once the table is written. The
deck and its log stay. A progress bar counts the finished sweeps on a
terminal. Elsewhere a line is printed at each tenth.

Any error line in a log, a missing raw file, a missing vector, or a sweep
whose VGS points differ from those of the swept region stops the build with
a message that names the file. index.json is written last, so that a failed build leaves no
index and a table set without an index cannot be loaded.

Grid
----

.. list-table::
   :header-rows: 1

   * - Axis
     - Full set
     - Short set
   * - corner (cornerMOShv.lib)
     - tt, ss, ff, sf, fs
     - tt
   * - temperature
     - -40, 27, 85 C
     - 27 C
   * - finger width
     - 0.3, 0.5, 1, 1.5, 2, 3.5, 5, 7, 10 um
     - 4, 5 um
   * - length, sg13_hv_nmos
     - 0.45, 0.55, 0.75, 1.1, 1.8, 3.2, 5.6, 10, 20, 40 um
     - 1, 1.25 um
   * - length, sg13_hv_pmos
     - 0.4, 0.5, 0.7, 1.05, 1.7, 3.0, 5.5, 10, 20, 40 um
     - 1, 1.25 um
   * - VGS
     - 0 to 3.6 V in 25 mV steps
     - 0 to 3.6 V in 50 mV steps
   * - VDS
     - 0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 1.0, 1.65, 2.5, 3.3, 3.6 V
     - 0.5, 1.65, 3.6 V
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2, 1.6, 2.0, 2.5, 3.0, 3.6 V
     - 0, 1.2, 3.6 V

Voltages of sg13_hv_pmos are given as magnitudes, VSG, VSD and VBS, and its
current and threshold are positive, as PSP reports them.

Swept region
~~~~~~~~~~~~

The VGS axis ends at the highest supply of the operating range, ranges.vdd_v
of spec/driver.yaml, which is 3.6 V. The VDS and VSB axes of a grid must
reach it too, and ``retab tables`` refuses a grid whose axes stop below it,
so that both models can be solved at every crossing of the range. A device
of the driver never has its gate or drain more than the supply above its
bulk, so only the points where VGS + VSB and VDS + VSB stay within the
supply plus one grid step are swept. A point is swept when the point one
step below it on each axis keeps both sums within the supply, which puts
every bias within the supply between swept points. At VSB = 3.0 V, for
example, the full grid sweeps VGS up to 1.125 V, and at VSB = 3.6 V up to
0.625 V with VDS up to 0.65 V. The full grid sweeps 9,656 points of each
finger width and length, 0.91 of the 10,640 of the grid that stopped at
3.3 V and 2.5 V before, in 93 sweeps per deck in place of 80. A
rectangular grid to 3.6 V would put up to 7.2 V between gate and bulk, over
twice the kit's 3.3 V rating, at points that no model reads.

The finger width is an axis of its own because the narrow-width effect of the
kit's models does not scale with width. At tt, 27 C, VDS = 1 V and VSB = 0, the
full tables of the run below give these ratios of ID/W to that of a 5 um
finger.

.. list-table::
   :header-rows: 1

   * - L
     - VGS
     - 1 um
     - 2 um
     - 10 um
   * - 0.45 um
     - 0.4 V
     - 1.237
     - 1.358
     - 0.846
   * - 1.1 um
     - 0.6 V
     - 1.531
     - 1.125
     - 0.974
   * - 3.2 um
     - 2.0 V
     - 0.935
     - 0.963
     - 1.019

A device of several fingers is looked up at its finger width W/ng and scaled by
its whole width.

Quantities
----------

Every quantity is stored per um of finger width, except vth. The capacitances
are those that an AC run sees at the terminals. PSP reports cgg, cgs, cgd, cgb
and cdd without the overlap and junction terms, and the conversion adds them.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - id
     - A/um
     - drain current, ID/W
   * - gm, gds, gmb
     - S/um
     - transconductance, output conductance, body transconductance
   * - cgg
     - F/um
     - gate capacitance: intrinsic cgg with cgsol, cgdol and the gate-to-bulk
       overlap lp_cgbov
   * - cgs, cgd
     - F/um
     - intrinsic term with the source or drain overlap cgsol or cgdol
   * - cgb
     - F/um
     - intrinsic term with lp_cgbov
   * - cdd
     - F/um
     - intrinsic cdd with cgdol and the drain junction cjd of a single finger
   * - cjd
     - F/um
     - drain junction of a single finger, which a shared drain of several
       fingers reduces
   * - vth
     - V
     - threshold voltage
   * - sid
     - A2/Hz/um
     - thermal drain-noise current density
   * - sfl
     - A2/Hz/um
     - flicker drain-noise current density at 1 Hz, which falls as 1/f
   * - gm_id, gain, ft
     - 1/V, V/V, Hz
     - derived on lookup: gm/ID, gm/gds and gm/(2 pi cgg)

Storage
-------

Each table is build/tables/DEVICE/CORNER.npz, for example
build/tables/sg13_hv_nmos/ss_m40.npz, a compressed NumPy archive of float32
arrays of shape (finger width, length, VDS, VSB, VGS). The points outside
the swept region are stored as NaN. A quantity that is positive at every
swept point is stored as its natural logarithm, under the name log_NAME,
since the flicker density of a long narrow device in weak inversion falls
below the range of float32. The archive carries its axes and a JSON record
of its conditions: device, corner, temperature, grid, units, the deck, the
supply up to which it was swept, and the kit's name, release line and a hash
of its model files. Tables of format 1, which stopped at 3.3 V, are refused
and must be swept again.

A table is refused with a message that names it when it is missing,
truncated or garbled, lacks a quantity, an axis or its supply, holds a value
that is not finite inside the swept region or any value outside it, holds a
quantity of only zeros, has a drain current that is not positive, or was
built from model files other than those of the installed kit.

index.json names the grid, the corners swept, the kit, the worker count and
the time of the sweep. ``tables.sweep(out, grid, corners=["tt_27",
"ss_85"])`` sweeps a grid at the named corners only, and a table set refuses
a corner that its index does not name. cap_cmim.json holds the cap_cmim
figures.

Lookup
------

.. code-block:: python

   from retab import tables

   nmos = tables.TableSet("build/tables").table("nmos", "tt", 27)
   nmos.value("gm_id", l=2.0, vgs=0.8, vds=1.0, vsb=0.6, width=5.0)
   point = nmos.at_gm_id(15.0, l=2.0, vds=1.0, vsb=0.6, width=5.0)
   width = 1e-6 / point["id"]

``value`` gives one quantity at a point. ``curve`` gives a stored quantity
over the VGS axis. ``vgs("gm_id", target, ...)`` and ``vgs("id", target, ...)``
are the inverse lookups, and ``at_gm_id`` gives every quantity at the VGS of a
gm/ID. gm/ID is read on its falling side, above the VGS of its highest peak.
A point outside the grid, or a gm/ID that the device does not reach at the
given length and bias, is refused with a message that names the table and
the axis. A lookup that needs a point outside the swept region is refused
with a message that names its VGS, VDS and VSB, while a lookup on the edge
of the region is answered. A point of zero weight in the interpolation is
left out, so a lookup on a grid line beside the region's edge does not need
its unswept neighbour.

Between grid points the lookup is linear in log finger width, VDS, VSB and
VGS, and a four-point Lagrange polynomial in log L. Positive quantities are
interpolated as logarithms, vth linearly. Along L a straight line missed ID/W
by up to 2.2% at the PMOS points of FULL_POINTS in tests/test_tables.py, and
the four-point polynomial holds them within 0.4%. Both figures come from a scratch run of
the accuracy points against the full tables of the run below, once with each
interpolation.

``retab lookup`` prints one point from the command line.

.. code-block:: console

   $ retab lookup nmos --corner ss_m40 --l 2 --width 5 --vds 1 --vsb 0.6 --gm-id 15

cap_cmim
--------

The capacitance per area and per perimeter come from an AC run at 1 MHz and
27 C of a 5 x 5 um and a 30 x 30 um cap_cmim, at each case of cornerCAP.lib.

.. list-table::
   :header-rows: 1

   * - Case
     - Per area
     - Per perimeter
   * - cap_typ
     - 1.50 fF/um2
     - 0.040 fF/um
   * - cap_bcs
     - 1.35 fF/um2
     - 0.040 fF/um
   * - cap_wcs
     - 1.65 fF/um2
     - 0.040 fF/um

The per-area figures equal the hand values of cornerCAP.lib, 1.5 fF/um2
times 1, 0.9 and 1.1, and the perimeter figure equals the sidewall term of
the cmim_core card.

Accuracy
--------

tests/test_tables.py compares the tables with an operating point of a device
of another width, simulated directly by ngspice, at points between the grid
points in length, finger width and VGS. Each point lies a quarter of a step
above a grid point, so that swapped weights would show. The terminal
capacitances of the direct device come from four AC runs, one per driven
terminal. ID/W, gm/ID and vth must agree within 2%, and sid, sfl, gds, gmb and
the capacitances within 5%. The test runs on the short set in CI and on the
full set in ``make tables``.

A point that misses stays in the test as a listed miss, reported as an
expected failure. tests/test_tables.py holds fourteen points of the main list
and sixteen probes of the regions where the interpolation is weakest. The
full set of the run below misses at twelve of them.

.. list-table::
   :header-rows: 1

   * - Region
     - Points
     - Worst miss
   * - NMOS at L of 0.62 um or less, where the threshold rolls off
     - 3
     - ID/W -3.8%, sfl -8.0%
   * - NMOS on a 0.7 um finger, between the 0.5 um and 1 um fingers
     - 1
     - ID/W -6.1%, sfl -11.5%
   * - VDS or VSB between grid points: VDS of 0.5, 0.6 or 3.0 V, VSB of 2.2 V
     - 5
     - gds +9.4% for NMOS at VDS = 3.0 V, VSB = 0.3 V and VGS = 1.2 V
   * - PMOS at 2e-17 A, where gm is negative
     - 1
     - ID/W +2.0%, gm/ID -2.7%
   * - NMOS at L = 28 um, between the 20 um and 40 um lengths
     - 1
     - gds +11.2%, cgd +10.0%, cdd +5.8%
   * - PMOS at ff, -40 C and VSB = 2.5 V, at 1e-11 A/um
     - 1
     - sfl +5.2%

The probe at VDS = 3.0 V once sat at VSB = 2.2 V and VGS = 2.2 V, with its
drain 5.2 V above the bulk, where the earlier rectangular grid missed gds by
+8.8%. The swept region leaves that point out, so tests/test_tables.py now
holds that it is refused, and the probe sits at VSB = 0.3 V inside the
region.

Where gds matters, a lookup should be made at a VDS and VSB of the grid, on
a finger of 1 um or more.

The short set misses gds by +6.5% for the PMOS point at VGS = 0.5125 V, where
its 50 mV steps are coarse for a device in weak inversion.

Plots
-----

The plots show gm/ID against ID/W at each length for tt, ss and ff at 27 C,
VDS = 1.65 V, VSB = 0 and a finger width of 5 um. They are written by
``retab tables`` and copied by ``make figures`` from the run below.

.. image:: figures/gm_id_nmos.png

.. image:: figures/gm_id_pmos.png

Benchmark
---------

.. list-table::
   :header-rows: 1

   * - Machine
     - Command
     - Workers
     - Sweep
     - Whole command
   * - 8 cores
     - ``make tables``
     - 8
     - 151.8 s
     - 168.8 s
   * - 2 cores, ``taskset -c 6,7``
     - ``retab tables``
     - 2
     - 542.1 s
     - 547.5 s

Both rows are runs of 2026-12-24 at the grid above. The first built
build/tables/, from which every figure of this guide is taken, and its whole
time includes the table tests. The second wrote a scratch folder. The sweep
time is the one that index.json records, and the whole time was read from
``/usr/bin/time``. The full set takes 964 MB on disk.

The same day on the same machine, ``retab tables`` of the commit before the
swept region, which swept the rectangular grid to 3.3 V and 2.5 V, took
158.3 s on 8 cores and 565.1 s held to 2 cores by ``taskset -c 4,5``. The
2-core runs of both grids ran side by side on separate cores. The swept
region is thus about 4% faster than the grid that it replaces, with 0.91 of
its points and 93 sweeps per deck in place of 80. One deck at tt, 27 C of
the sign-off grid took 64.9 s against 69.2 s for the earlier grid, both with
one worker, run side by side. The earlier version of this guide gave 98.1 s
and 353.3 s for the earlier grid from runs of 2026-12-23, which the runs
above did not reproduce, so only runs of the same machine and day are
compared here.
