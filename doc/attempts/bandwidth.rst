Loop bandwidth: repair attempts
===============================

The bandwidth rows allow 8 to 16 MHz (unity-gain frequency of the open loop) at every N from 10 to
20 and every corner after trim, in the model. The trim is indexed by the band that the search
keeps, with a base and a slope in registers, and spans 0.39 to 1.53 of the middle code.

Attempt 1: slower pump references
---------------------------------

On the steep front end (local Kd about 4.9 nA/ps at the middle code, 5.0 GHz and tt, bandwidth_max
37.5, 32.0 and 27.8 MHz under the defaults 12 and -2), the pump's references were taken from 72 to
120 fins to lower the loop gain by about 0.6. The characteristic then held +2.3 nA from 9 to 17 ps
and crossed zero at 22 ps, because the larger references did not settle between the tracking step
and the window. Dropped (Slow pump references at 120 fins in the failures list).

Attempt 2: degenerated tap buffer with a single trim count
----------------------------------------------------------

The tap buffer passes the ring's own edge through a degenerated common-source stage, the pump's
degeneration is 45 kohm from each source and its window about 100 ps, which gives Kd 3.48 nA/ps at
the middle code, 5.0 GHz and tt (sspd bench). The model counts the trim once and interpolates the
detector in ps, and ``make trim-fit`` on the model runs of the three corners found no base and slope
that hold 8 to 16 MHz with 50 degrees. The nearest, base 15 and slope 0, was applied.

.. list-table:: Attempt 2, model bench on the schematic's characterisation, trim 15 and 0
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Phase margin (deg)
   * - tt
     - 9.86 to 15.43
     - 67.9
   * - ss_hot
     - 7.19 to 11.00
     - 69.6
   * - ff_cold
     - 12.50 to 19.76
     - 65.2

Analysis
--------

At one trim code the bandwidth spans about 2.5 to 1 over the corners and N, against the 2 to 1
of the rows, and the spread cannot be trimmed by band: at 2.5 GHz ss_hot keeps band 7 and at
5.0 GHz ff_cold keeps band 8, and at the middle code these give 4.9 and 12.2 MHz. The sampled slope
makes most of it, because the pump's transconductance follows 1/R as R1 does: 24.7, 34.7 and
48.4 mV/ps at ss_hot, tt and ff_cold (1.96 to 1, against the 1.6 to 1 of the slope window). The
linear tap buffer also lowers the slope at 2.5 GHz, where the ring's edge is slower, so Kd at the
middle code is 2.1 nA/ps at 2.5 GHz and 3.4 nA/ps at 5.0 GHz at tt. A slope that meets its window at
every corner leaves about 2.25 to 1; the rest needs a trim that sees the corner (a measured-Kvco or
measured-Kd trim, which the plan allows when the band-indexed trim cannot hold the rows) or a
detector gain that follows the frequency less.

Runs: the model bench (``signoff sim signoff/jasfab.toml model --corner C``) at each corner, then
``make trim-fit`` on their characterisations. The figures of attempt 2 are from the clean-clone run
named in the README.
