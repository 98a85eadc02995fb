Sub-sampling detector path
==========================

The detector samples the sampler's tap of the ring with the reference and turns the held
differential voltage into a current pulse into the loop filter. The pulser makes a sampling pulse
from each reference edge and, 0.3 ns after the sampling instant, a short pump window. The sampler
holds the tap on two small capacitors. The transconductor pump (gmpump) is a degenerated pair whose
two halves are mirrored into a current source and a current sink, and the window steers both into
the filter. The lock detector (lockdet) compares the held voltage with a window and reports inwin
once a reference cycle.

A late ring gives a negative held voltage (hp below hn), and the pump then sources current into
the filter. In the top the pulser is enabled by en_sspd, so nothing in the path toggles while the
helper loop acquires.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Function
   * - pulser
     - ref, en
     - reference from the kit-cell distribution, enable (en_sspd in the top)
   * - pulser
     - smp, smpb
     - sampling pulse and its complement, the falling edge of smp is the sampling instant
   * - pulser
     - pump, pumpb
     - pump window and its complement, pumpb also clocks lockdet
   * - sampler
     - vp, vn
     - sampler tap (tap1_p, tap1_n)
   * - sampler
     - hp, hn
     - held voltages, to gmpump and lockdet
   * - gmpump
     - en
     - en_sspd, low parks both steering pairs on the dump
   * - gmpump
     - ib
     - 10 uA from the bias (ib_gm)
   * - gmpump
     - t0 .. t3
     - trim code, t3 is the most significant bit
   * - gmpump
     - out
     - filter input (lpf_out)
   * - lockdet
     - clk, ib, inwin
     - pumpb, 10 uA from the bias (ib_det), high when the held voltage was inside the window

Pulser
------

The gated reference starts a chain of three loaded inverters that sets the sampling pulse width
(about 107 ps at tt). Eight more loaded stages delay the pump window, so that it opens about
0.3 ns after the sampling instant. The delay is needed because the degenerated pair and its
mirrors still carry the tracked waveform for about 0.1 ns after the hold. With the window right
after the hold, the zero of the characteristic moved to about +30 ps. Three loaded stages set the
window length to about 105 ps at tt (a duty D of 0.026 of the reference period). Every stage is a
1-fin inverter loaded by the gates of a 16-fin inverter, about 36 ps at tt.

Sampler
-------

Each side is a transmission gate of two 8-fin devices into a 2.5 fF hold capacitor. The devices
are sized so that Ron times Ch stays under a twentieth of the 5.0 GHz period at ss_hot, and the two
device types are equal so that their charge injection cancels.

Transconductor pump
-------------------

The input pair is 8-fin slvt with 5 uA tails and a 250 kohm degeneration resistor, which tracks R1
through rspread. Each half drives a diode-connected PMOS stack of 36 fins. The source legs mirror
the hn half, and the sink legs mirror the hp half through an NMOS mirror. Each leg group is a fixed
5-fin leg and four binary legs of 1, 2, 4 and 8 fins switched by the trim bits, so the gain at code
c is (5 + c) / 13 of the middle code (c = 8) by design. Every mirror device is two devices in
series for output resistance across the vctrl window. The PMOS mirror is slvt throughout, because
an off stack of three lvt PMOS devices has no operating point at ff_cold.

The window gate is a NAND of pump and en (winb) and a NOR of pumpb and enb (win). While en is low
both steering pairs stay on the dump, whatever the pulser does, and the tails are turned off. The
dump is held at out by two unity-gain amplifiers in parallel, one with an NMOS and one with a PMOS
input pair. Each pair starves at one end of the vctrl window, and the other one then holds the
dump. The follower keeps the src and snk nodes where they will be when steered, so little charge
reaches out at each window edge. It also keeps the off switches at zero drain voltage while the
pump is disabled. The steering switches are single fins to cut the charge they inject.

Lock detector
-------------

lockdet has the same degenerated core as gmpump. Two comparison nodes set the high and low
thresholds with 3-fin sinks (3.75 uA), a NOR gives the window, and a kit flip-flop clocked by pumpb
latches it. inwin is forced low while en is low.

Detector bench
--------------

The bench (benches/sspd.py) runs the circuit in benches/sspd/path.sp through its .param knobs. The
sampler is driven by a tap buffer with the 2 fF tap load, itself driven by two kit inverters fed
by complementary pulses with 20 ps edges at the ring frequency. The pulser takes the reference
from a kit inverter, out is held by a voltage source at the chosen vctrl, and the bias block is
stood in for by a PMOS mirror of an ideal 10 uA. Each point of the characteristic is one
transient from uic that ends after the pump window, and the charge into out from the reference
edge to 0.15 ns after the window is divided by the reference period. The timing error is the
sampling instant minus the nearest rising zero crossing of vp - vn.

The pump balance is measured with both tap buffer halves driven alike and the sampling instant
placed where the differential tap crosses zero, so the sampler holds zero input at the common
mode of the lock point. The balance error is the larger of the two window-end currents divided
by Kd at 5.0 GHz. The idle current is measured with the pump disabled and the pulser running.
Trim ratios come from .dc sweeps of the pump alone at every code.

.. list-table:: Detector rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - sspd_sign
     - sign_ok
     - 1
   * - sspd_ron_ch
     - ron_ch_ps
     - at most 10 ps
   * - sspd_leak
     - pump_leak_max_na
     - at most 20 nA
   * - sspd_disabled
     - disabled_ok (needs a reference edge in the run)
     - 1
   * - sspd_idle_current
     - idle_current_max_na
     - at most 2 nA
   * - sspd_balance
     - balance_error_max_ps
     - at most 3 ps

Results
-------

Every figure below comes from the schematic, run by ``signoff sim signoff/jasfab.toml sspd
--corner CORNER`` with the tap buffer driving the sampler, out at vdd/2 and the middle trim code
unless stated. The ss_hot run is the one that followed the last change of the 2.5 GHz grid.
CPU is the bench's own count of its Python and ngspice time.

.. list-table:: Detector bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Kd at 5.0 GHz (nA/ps)
     - 3.85
     - 2.05
     - 6.05
   * - Kd at 2.5 GHz (nA/ps)
     - 3.53
     - 2.22
     - 4.53
   * - Current zero after the tap crossing (ps)
     - 4.52
     - 4.27
     - 3.00
   * - Linear range, 20 % compression (ps)
     - 6.5
     - 12.0
     - 2.3
   * - Lock window around the zero (ps)
     - -13.1 to +36.0
     - open over the sweep
     - -6.9 to +20.3
   * - gm at the middle code (uS)
     - 8.31
     - 7.45
     - 9.98
   * - Trim, codes 0 and 15 over code 8
     - 0.393, 1.518
     - 0.409, 1.504
     - 0.393, 1.518
   * - Pump window delay and duty
     - 300 ps, 0.0263
     - 391 ps, 0.0341
     - 240 ps, 0.0212
   * - Ron times Ch (ps)
     - 3.33
     - 5.42
     - 1.97
   * - Leakage, window closed (nA)
     - 0.0014
     - 0.172
     - 0.0036
   * - Idle current, pump disabled (nA)
     - 0.0026
     - 0.0126
     - 0.0002
   * - Zero-input current at 0.15 V and vdd - 0.15 V (nA)
     - 7.33, -1.16
     - 3.60, -9.15
     - 12.96, 5.90
   * - Balance error (ps)
     - 1.90
     - 4.47
     - 2.14
   * - Power, pulser and sampler plus pump and lockdet (mW)
     - 0.042
     - 0.040
     - 0.051
   * - CPU (s)
     - 192
     - 150
     - 197

Kd at the middle code meets the 3.5 to 4 nA/ps that an 11 MHz loop needs at 5.0 GHz and tt. The
trim spans 4 to 1 by design, and 3.86 to 1 at tt and ff_cold and 3.67 to 1 at ss_hot as measured.
The balance row is missed at ss_hot, where the
source legs run out of headroom with out at vdd - 0.15 V.

Known limits
------------

The loaded tap buffer falls faster than it rises, so the sampler holds the tap near 0.13 to 0.19 V
of common mode at tt. The NMOS input pairs of gmpump and lockdet starve there. The characteristic
is therefore lopsided (it compresses within 2.3 ps on the late-ring side at ff_cold), and the lock
window is wide and one-sided. At ss_hot the held voltage stays within about 0.15 V over the sweep,
and inwin never goes low. The lockdet threshold has not been changed.

Doubled wire loads, mismatch and the crossings were not run on this path.
