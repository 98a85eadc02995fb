Sizing tables
=============

The circuits are sized from device and inverter tables swept in ngspice on the ASAP7 models at the
typical corner (tt, 0.70 V, 25 C). Every device has the kit's single drawn length of 21 nm. A longer
channel is two devices in series, and the tables hold single devices only.

Tables
------

The tables are CSV files in ``sizing/tables/``. The first line of each names the command that made
it, and the second line holds the column names.

.. list-table::
   :header-rows: 1

   * - File
     - Sweep
     - Columns
   * - ``nmos_lvt.csv`` and the other five flavours (lvt, slvt and rvt, n and p)
     - nfin 1, 2, 4 and 8, \|vgs\| from 0 to vdd in 10 mV steps, \|vds\| = vdd/2
     - ``nfin vgs_v id_ua gm_us gds_us gm_id_per_v id_per_fin_ua gm_gds cgg_ff``
   * - ``switch.csv``
     - each flavour at nfin 1 and 4, gate at the far rail, source from 0 to vdd, 10 mV across the channel
     - ``flavour nfin vsource_v ron_kohm``
   * - ``inverter.csv``
     - lvt and slvt, equal n and p fins from 1 to 8, load 0.5 to 10 fF
     - ``flavour nfin cload_ff tphl_ps tplh_ps tp_ps tfall_ps cin_ff``

In the device tables gm is the derivative of the drain current over a 5 mV grid, and gds is the
central difference over vds ± 10 mV. cgg is the model's gate capacitance at the sweep point.

Each inverter is driven by an inverter of its own size, which is driven in turn by a kit
INVx2_ASAP7_75t_R from a pulse with 20 ps edges. The delays are 50 % to 50 %, ``tp_ps`` is the mean
of the two edges and ``tfall_ps`` is the 80 % to 20 % fall time of the output. ``cin_ff`` is the
charge drawn by the input over a rising edge divided by vdd, so it includes the Miller charge.

Regenerating
------------

The sweep is a command bench of the configuration ``sizing/sizing.toml``, which lives outside
``signoff/`` because it judges no row. The tables are rebuilt with::

    build/venv/bin/python sizing/generate.py

The script runs ``signoff sim sizing/sizing.toml tables --corner tt``, refuses any file that the run
did not write, and copies the tables into ``sizing/tables/``. It takes about 1.5 minutes of CPU time.

Reading the tables
------------------

``sizing/tables.py`` reads the files and interpolates. A missing file, an unknown column, a field
that is not a finite number, an incomplete inverter grid or a point outside the table raises an
error, so a request is never answered by extrapolation.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``Device(flavour).density(gm_id, nfin)``
     - ID per fin in µA at that gm/ID
   * - ``Device(flavour).fins(current_ua, gm_id)``
     - fins (not rounded) that carry the current at that gm/ID
   * - ``Device(flavour).gm_id(id_per_fin_ua)``, ``.vgs(gm_id)``, ``.gain(gm_id)``
     - gm/ID, \|vgs\| and gm/gds
   * - ``Switch().ron(flavour, nfin, vsource)``
     - on-resistance in kΩ
   * - ``Inverter().delay(flavour, fins, cload_ff, edge)``
     - delay in ps (edge is ``tp``, ``tphl`` or ``tplh``)
   * - ``Inverter().fins_for_delay(flavour, cload_ff, delay_ps)``
     - fewest fins (not rounded) that meet the delay

gm/ID is read only above its weak-inversion plateau, from 3 % below the peak upwards, because the
plateau is flat to within the numerical noise of the sweep. Figures for a fin count between the
swept ones are interpolated in log(nfin). The ASAP7 cards scale with fin count to within 0.1 %, so
the interpolation adds no error. Inverter delay is interpolated in 1/fins and load.

Sizes of the circuits
---------------------

``build/venv/bin/python sizing/sizes.py`` prints two lists. The first gives the sizes that follow
from the tables and the architecture's targets. The second reads every transistor in
``circuits/*.sp`` and prints its drive and gate capacitance from the tables. It checks each size
reason that states a fin count, a current per fin, a gate load or an on-resistance, and applies the
rules below to the devices they name. The printout ends with every disagreement and every rule that
could not find its devices. A size agrees with its table when it lies within 0.67 to 1.5 times the
table value.

Drive is the drain current at full gate drive and \|vds\| = vdd/2. Gate capacitance is the gate
charge over a full swing divided by vdd (about 0.041 fF a fin for lvt), which is about two thirds of
cgg fully on. A transistor line that the script cannot read stops it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - Current source headroom
     - vdsat = 2/(gm/ID) at most 0.15 V, so gm/ID at least 13.3
   * - Ring stage delay at the top of the range
     - 1/(8 × 7.5 GHz) = 16.7 ps
   * - Band switch
     - Ron × C at most a tenth of the stage delay at 5 GHz (2.5 ps)
   * - Tap buffer edge
     - 0.35 V/rad at 5 GHz, which is 11 V/ns, taken as the mean slope from 20 % to 80 %
   * - Sampler
     - Ron × Ch at most Tvco/20 at 5 GHz (10 ps)
   * - Output driver
     - 20 % to 80 % edge at most 20 ps into 150 fF
   * - Preset of C1
     - within 5 mV of vmid inside the 0.1 µs start-up step, with the vmid divider's output resistance in series
   * - Constant-gm bias
     - vgs of the small core device minus vgs of the large one equals I × Rgm, solved on the tables
   * - gmpump transconductance
     - Gm = 1/(1/gm + Rdegen/2) is 10 µS at the middle trim code
   * - Weak inversion named in a size reason
     - gm/ID at least 25

A stack of two equal devices on one gate is read as a single device of half the fins. This holds
well in weak inversion. In strong inversion it understates the current of the stack, because
velocity saturation lets a stack of two carry more than half.

Limits
------

Only the typical corner is swept. The tables carry no wire loads or layout parasitics, and the
inverter delays hold for a driver of the same size as the inverter. The figures that ``sizes.py``
prints are starting points, and the block benches at every corner decide.
