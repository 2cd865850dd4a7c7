Design notes
============

These notes keep the decisions that the netlists cannot show, each design failure met
while the first cut was built with its cause and fix, and the CPU time of every bench.
Every figure names the bench and corner that made it. A figure inside a design-failure
entry comes from that block's own bench, or its ``.noise`` run, on the version that the
entry describes. All figures here come from the schematic (no block is drawn yet).

Headroom at the slow corner
---------------------------

The gm/ID tables (``python/putsinc/tables``, made by ``make tables``) give these
thresholds at the slow corner (ss, -40 C), with the source 0.4 V above the body:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Vth (V)
   * - sg13_lv_nmos
     - 0.13
     - 0.539
   * - sg13_lv_nmos
     - 0.5
     - 0.400
   * - sg13_lv_pmos
     - 0.5
     - 0.501

``vgnd`` is a third of the supply, so it is 0.36 V at 1.08 V. A minimum-length steering
switch then keeps vdd - vgnd - Vth = 1.08 - 0.36 - 0.54 = 0.18 V, above the 0.15 V that
the rule asks. At the 0.40 V of the typical supply the same sum would be 0.14 V, so
``vgnd`` must track the supply and must never be a fixed 0.40 V. ``vgnd`` stays at a third
of the supply and no move within 0.35 to 0.45 V was needed.

Design failures
---------------


Transconductor
~~~~~~~~~~~~~~

``gm`` holds its input node ``x`` at two thirds of the supply with an NMOS-pair amplifier,
which drives a PMOS common-gate device through an NMOS follower. A 16 kohm rppd from the
supply gives each side 25 uA, and the outputs sink 20 uA fixed plus about 5 uA from ``vctl``.
The input common mode is two thirds of the supply, and ``x`` sits within -5.4 to +2.2 mV of
it at the three corners (bench ``im3``), so the rppd carries under 1 uA of DC.

* The amplifier first drove the common-gate gate directly. Two PMOS gate drops and the
  sink headroom exceed 1.08 V, so the amplifier output went into triode at the slow corner.
  An NMOS pair with an NMOS follower as level shift fixed it.
* The amplifier's systematic offset (-14 to -20 mV) sent about 3 uA through the input rppd.
  The reference tap was raised by 1.4 % to cancel it.
* A PMOS top current source gave 29.0 nV/sqrt(Hz) at tt and 31.4 at slow, both at 85 C,
  against 30 planned. An rppd top resistor with a replica bias for the sinks, and twice the
  amplifier current, brought it to 24.9 and 25.9.
* Lowering the bias from 25 to 20 uA gained 0.7 dB of noise but moved IM3 from -58.5 to
  -53.4 dBc, so it was reverted.
* The first replica bias was 18 mV off at the fast corner because its amplifier left
  saturation. The replica resistor is now held at a third of the supply by a copy of the
  fixed sink.
* Twice the amplifier current cut the local loop's phase margin to 53.8 degrees. The
  compensation capacitor went from 50 to 180 fF.
* The ``vctl`` search of the ``im3`` bench lost its values between operating points,
  because every ``op`` opens a new plot. The search now keeps them in plain variables, and
  the ``noise`` bench sweeps ``vctl`` once with ``dc`` and takes the zero crossing.

Opamp, CMFB and bias
~~~~~~~~~~~~~~~~~~~~

The opamp is a PMOS-input folded cascode with a PMOS common-source second stage and
Miller compensation (1.0 pF with a 2.9 kohm rppd nulling resistor). The CMFB amplifier is
a five-transistor OTA with a self-cascoded NMOS pair, loaded by an rhigh and 8 pF in series
so that the loop is proportional-integral with a zero near 110 kHz.

* A telescopic first stage into an NMOS second stage gave 69 dB of gain at tt and 60 dB at
  fast, because the first-stage output sat at an NMOS Vgs and pushed the cascoded mirror
  into triode. The folded cascode into a PMOS output stage gives 75.6 to 77.3 dB.
* The first folded cascode had 127 nV/sqrt(Hz) at 10 kHz and 85 C, mostly from the PMOS
  mirror. Folded branches of 23 uA and a 24/0.75 um mirror brought it to 83 nV/sqrt(Hz).
* A longer input pair (1.5 to 2 um) or a slower mirror cut the phase margin to 15 to 50
  degrees, so the pair stays at 1 um.
* A single-diode bias for the PMOS cascode left the mirror in triode at slow and the
  cascode in triode at fast. A self-cascode replica keeps both saturated.
* With a 3.2 kohm nulling resistor the slow corner had 50 to 57 degrees. 2.9 kohm with
  Cc = 1.0 pF gives 63.5 degrees.
* The bench's 100 Mohm rhigh carries about 1.6 pF to its well at each end, so the first
  1 Gohm rerun moved the margin by 0.48 degree. Each DC path is now two halves with their
  well on the joint, and the rerun moves it by 0.19 degree (69.00 to 68.81 degrees at tt).
  The same rerun of ``cmfb_loop`` moves its margin from 74.98 to 74.87 degrees.
* The plain CMFB OTA had a DC gain of about 20 at fast, which left 15 mV of common-mode
  error and 4.3 us of start-up. Self-cascoding the pair and lengthening the mirror brought
  this to 6.8 mV and 3.9 us.
* The bias copies were 11 % high from channel-length modulation. Self-cascoded sinks bring
  this to 3.6 %.

Switches and drivers
~~~~~~~~~~~~~~~~~~~~

One LSB of a steering switch is one 0.15 um finger of a phase NMOS (L = 0.25 um) in series
with a select NMOS (L = 2 um). The long select device sets about 70 kohm per LSB path, so
the path from a summing node to the dump at code 8 is 12.3 kohm at tt (bench
``trimslice``). The rotation transmission gates are 8/0.5 um NMOS and 16/0.5 um PMOS, which
gave the lowest worst-case Ron for their gate area of the lengths 0.25, 0.5, 1 and 2 um.

* A long-channel delay stage in ``phdrv`` gave nearly the same fall delay at every corner,
  while the gap it must cover runs from 3 ps (fast) to 64 ps (slow). The overlap was 46 ps
  at slow, 82 at tt and 97 at fast. A minimum-length weak pull-down, whose delay grows at
  slow as the gap does, and a faster last stage fixed it.
* The overlap at slow changes steeply with the width of that pull-down (0.3 um gave 131 to
  261 ps, 1.2 um gave 69 ps and 1.5 um gave 39 ps), so 1.35 um was chosen.
* The I-to-Q skew at slow had a sigma of 6.1 ps over 8 mismatch samples (worst -11 ps).
  Doubling the first three stages brought it to 4.0 ps.
* Inverters of L = 1 um in ``rotdrv`` gave 1.67 ns of break-before-make. L = 0.3 um gives
  245 to 387 ps over the corners.
* The ``trimslice`` share at code 15 read 1.0017, because of leakage into the summing
  nodes. The bench now subtracts a run with no signal current.
* The ``phdrv`` post script required equal I and Q thresholds, and under mismatch they
  differ by a few mV. It now uses their mean, within a 50 mV sanity limit.

Whole sampler
~~~~~~~~~~~~~

* The first ``alias`` run read 31.9 dB at tt against 38.3 dB from the reference. The window
  step was taken from the output voltages at the boundaries, where the opamp still lags the
  charge that the last phase delivered (about 2 ns at a 73 MHz unity-gain frequency). For
  the alias tone that current differs at every boundary, so the lag read as charge. The
  held benches now take each window's charge across the feedback capacitors (output less
  summing node), and the same run reads 37.4 dB.
* One microsecond of the whole sampler took 331 s of CPU at tt with ``reltol=1e-4``. The
  same 420 ns record took 131 s with ``reltol=1e-4`` and 69 s with the default of 1e-3, and
  their supply power agreed within 0.06 %. The whole-sampler benches run with the default
  tolerance and ``method=gear``.
* The ``imagetrim`` bench first took a line that ends with its sync marker as the end of a
  step, but ngspice's prompt echoes the command, so the post script read the record before
  the transient had run. Only the bare marker counts now.
* The same bench first failed on a singular-matrix warning at the fast corner that gmin
  stepping had already recovered (seed 2). Such a warning no longer stops it. A missing or
  garbled record, an ngspice error or an output out of range still does.
* The fitted IIR centre moves with the span of windows that the fit uses. On the tt record
  with a -100 ps Q stretch it read 82.2 to 90.8 kHz for spans of 18 to 24 windows, while the
  gain moved by 0.3 dB and the mirror by 2 dB. The corner figures of ``pole_centre`` (83.5 to
  91.4 kHz) therefore lie within the fit's own spread of the 83.2 to 91.9 kHz rows, and a
  longer record is needed before those rows mean more than a coarse check.

Trim test with a planted Q-phase lengthening
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make qphase`` lengthens both Q phases by 100 ps (50 ps at each end) or shortens them by
the same, through the bench stimulus. ``imagetrim`` then picks a code at tt (first mismatch
seed), and the ``sampler`` bench runs without mismatch at code 8 and at that code, once with the wanted tone
(50.0875 MHz) and once with the image tone (49.9125 MHz). The running image rejection is the
wanted tone's gain over the image tone's leak onto +87.5 kHz, with the image record's pole
held at the one fitted on the wanted record (``samplerbench.running_image_rejection_db``),
because the image tone hardly excites the pole. The mirror is the sampler bench's own
``sideband_db``. All figures come from the schematic at tt.

.. list-table::
   :header-rows: 1

   * - Q stretch
     - Held Q/I at code 8
     - Code
     - Held image rejection, code 8 / chosen (dB)
     - Running image rejection, code 8 / chosen (dB)
     - Mirror, code 8 / chosen (dB)
   * - -100 ps
     - 0.9836
     - 11
     - 41.6 / 50.1
     - 32.6 / 39.5
     - 39.8 / 39.8
   * - +100 ps
     - 1.0157
     - 5
     - 42.1 / 49.1
     - 43.2 / 32.3
     - 38.1 / 38.9

The held measurement sees the planted error as the ring model predicts (1.6 % of gain for
100 ps), and the trim brings it to 49 to 50 dB. The running sampler does not follow. It
behaves as if its Q gain were about 1.5 % below what the held window charges show, so the
trim helps the shortened case by 6.9 dB and hurts the lengthened case by 10.9 dB, and the
held and running figures differ by 1 to 17 dB. The running figures also depend on the span
of windows: starting the fit 4 to 12 windows later raised them by up to 4 dB, with the same
signs of change. The test asked for at least 15 dB of improvement and agreement within
1 dB, so it is a listed miss (``running_image`` in signoff/pending).

The likely cause is the rotation itself. The new rotating capacitors make 0.3 ns after the
boundary, during ph0, when the I integrators are tied to the transconductor. The charge
step of the make lifts each summing node by tens of millivolts for a few nanoseconds, and
through the on steering switch it drives current into the dump path of the I switches
only, so the I integrators lose a share of charge that the Q integrators keep. A fix that
keeps the plan's timing is to make the capacitors that join a Q integrator during ph0 and
those that join an I integrator during ph1, which needs separate rotation lines for the I
and Q positions and is therefore a change of the architecture. The cause has not been
confirmed by a run yet.

Two more facts came out of the same runs. The held Q/I ratio moved by 0.75 % for each code
step at tt (code 8 to 11 on seed 1: 1.0003 to 1.0229), against 0.518 % in the DC bench
``trimslice``, so the code choice, which assumes the DC step, overshoots by about half. The
mirror of the wanted tone stays near 40 dB in every run, which the same rotation asymmetry
would explain.

CPU time
--------

One microsecond of the whole sampler costs about 170 s of CPU at tt with the default
tolerance. The table gives the user CPU of one run of each bench, from ``signoff sim`` runs
of this commit's netlists, on one core with other runs beside it. The whole-sampler figures
at slow and fast were taken with up to 16 runs sharing 8 cores and are wall-clock bound, so
only tt is given for them.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - slow (s)
     - fast (s)
   * - sampler (34 windows from the supply ramp)
     - 988
     -
     -
   * - imagetrim, one seed, about 280 s a step (one step at tt, two at slow and fast)
     - 280
     -
     -
   * - alias
     - 188
     -
     -
   * - im3
     - 37
     - 39
     - 36
   * - noise
     - 2
     - 2
     -
   * - integrator_loop
     - 25
     - 27
     - 20
   * - cmfb_loop
     - 16
     - 17
     - 14
   * - gm_loop
     - 2.4
     - 2.5
     - 2.4
   * - phdrv
     - 52
     - 51
     - 46
   * - rotswitch
     - 29
     - 36
     - 23
   * - trimslice
     - 16
     - 15
     - 17

The whole ``signoff run`` is about 9 imagetrim runs (two steps at slow and fast, one at tt
where the code stays 8), 3 sampler runs, 3 alias runs and the block benches, close to 150
CPU minutes, or 20 to 25 minutes on 8 cores, with the planted fault adding three
``rotswitch`` runs.
