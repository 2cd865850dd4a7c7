Design notes
============

These notes keep the decisions that the netlists cannot show, each design failure met
while the first cut was built with its cause and fix, and the CPU time of every bench.
Every figure names the bench and corner that made it. A figure inside a design-failure
entry comes from that block's own bench, or its ``.noise`` run, on the version that the
entry describes. Figures come from the schematic unless they say that the core was
extracted or that they come from the real-number model.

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
* The conversion gain read 13.43 dB at tt on the running measurement (bench ``sampler``),
  0.43 dB above the floor of ``function_typical``. The input rppd went from 6.0 to
  5.6 kohm, which raises the gain by 0.59 dB. IM3 moved from -56.5 to -54.9 dBc at tt
  (-54.3 at slow, -55.2 at fast, bench ``im3``), the local loop's margin from 67.4 to 68.0
  degrees at tt (``gm_loop``), and the dynamic range at 85 C from 71.9 to 72.1 dB at tt and
  from 72.5 to 72.8 dB at slow (``noise``).
* The ``vctl`` search of the ``im3`` bench lost its values between operating points,
  because every ``op`` opens a new plot. The search now keeps them in plain variables, and
  the ``noise`` bench sweeps ``vctl`` once with ``dc`` and takes the zero crossing.

Opamp, CMFB and bias
~~~~~~~~~~~~~~~~~~~~

The opamp is a PMOS-input folded cascode with a PMOS common-source second stage and
Miller compensation (0.8 pF with a 1.4 kohm rppd nulling resistor). Its second stage
carries 0.64 mA, and the integrator loop crosses over near 200 MHz as loaded by the drawn
core (integrator speed, below). The entries below describe the first opamp, with 1.0 pF,
2.9 kohm and 0.16 mA, whose loop crossed over at 73 MHz. The CMFB amplifier is
a current-mirror OTA. Its NMOS pair feeds two PMOS diodes, one copied straight to ``vctl``
and the other through an NMOS mirror, so ``vctl`` does not depend on the pair's common
source. It is loaded by a 325 kohm rppd and 4.5 pF in series, so that the loop is
proportional-integral with a zero near 110 kHz. The crossover is 0.67 to 0.86 MHz with 71.4
to 72.4 degrees of margin (bench ``cmfb_loop``), and the block draws 27 to 32 uA.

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
* The self-cascoded OTA still gave 4.6 us of whole-sampler start-up at fast. At fast the
  pair's common source sat at 0.45 V and ``vctl`` at 0.51 to 0.56 V, so the upper half of
  the self-cascode was in triode (gds of 30 uS against 3.8 uS at tt), and the loop gain at
  10 Hz was 78 dB against 99 dB at tt. The PI capacitor wound up to 0.85 V during the slew,
  against 0.54 V settled, and the weak loop took until 4.6 us to bring the 57 mV overshoot
  within 20 mV. With the pair's inputs shifted down by an ideal 0.1 V, the ``cmfb_loop``
  start-up at fast went from 3.86 to 3.34 us. The current-mirror OTA keeps the pair drains
  at a PMOS diode, 0.24 V or more above the tail.
* The rhigh of the PI load is 123 kohm at fast and 274 kohm at slow, so the crossover ran
  from 324 kHz (fast) to 904 kHz (slow), and no value could raise fast to about 0.7 MHz
  without taking slow above 1 MHz. An rppd load varies by only 1.2 times over the corners.
* A 2/2 um NMOS mirror at the output left ``nm`` 0.29 V below ``vctl`` at tt, and the
  copies' channel-length modulation gave -6.1 mV of common-mode error there. A 1/7 um
  mirror brings it to -1.7 to -0.6 mV over the corners.
* With a 10/2 um pair and a 200 kohm rppd load, the start-up at slow grew from 2.49 to
  3.30 us, because the full tail current lifted ``vctl`` only 0.7 V above the PI capacitor
  and ``vctl`` reached its top late. A 5/4 um pair (lower gm/ID, same area) with 325 kohm
  keeps the crossover and lifts ``vctl`` to its top at once. Over 16 mismatch samples at tt
  the offset has a sigma of 1.6 mV, against 1.2 mV for the self-cascoded OTA. A 2.5/2 um
  pair gave 2.8 mV, and 2/2 um PMOS mirrors gave 1.9 mV.
* The start-up went from 2981, 2491 and 4581 ns to 2821, 2381 and 2341 ns at tt, slow and
  fast (bench ``sampler`` on the 6.0 kohm input rppd). At one crossing run by hand (ff,
  1.08 V, 85 C, bcs) it went from 3941 to 3141 ns, and the CMFB margin from 66.9 to 71.1
  degrees.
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
* The start-up figure falls on window boundaries, because its last excursion past 20 mV is
  a rotation glitch on an error of about 15 mV. At tt it read 2340 to 2980 ns for the same
  circuit with other trim codes or a planted Q stretch (``make qphase`` runs), against the
  5000 ns limit.
* The first ``sampler`` bench fitted tone, mirror, offset and a free IIR transient to the
  10 to 24 boundary samples after start-up, a quarter of one 87.5 kHz cycle, and the tone
  traded with the transient. On the tt record with a -100 ps Q stretch the centre read
  82.2 to 90.8 kHz for spans of 18 to 24 windows. After the CMFB change (opamp, CMFB and
  bias), the slow corner's centre read 80.4 kHz (83.5 kHz before) on the same 21 windows,
  while a 60-window record gave 88.7 to 89.2 kHz for both versions. The bench now reads
  parts that cannot trade (running measurement, below).

Running measurement
~~~~~~~~~~~~~~~~~~~

The ``sampler`` bench takes three parts from one record, and none of them can trade with
another:

* the one-window map M, fitted to 11 pairs of boundary states of a free response, with
  rotation running and the tone off;
* the window charges G of the tone, from four held windows at input phases of 0, 90, 180
  and 270 degrees, read across the feedback capacitors;
* the summing nodes' lag S at the boundary, from the same held windows.

With x = [I, Q] across the feedback capacitors, x[k+1] = M x[k] + Re(G exp(j phi[k])) + c,
where phi[k] is the tone's phase at the start of window k, and the outputs at a boundary
are x plus Re(S exp(j phi)). These give the steady wanted tone and its mirror on Z
(``gain_db``, ``sideband_db``) and the leak of the image tone onto the wanted channel
(``image_running_db``), whose window charges are taken equal to the wanted tone's. The
pole rows read the rotation-symmetric part of M, and ``map_sideband_db`` is the mirror that
M alone leaves with balanced charges. ``centre_spread_khz`` compares the centres fitted on
the first and the last 10 pairs. Synthetic records recover mirrors of 30, 45 and 60 dB
within 0.1 dB, whether they come from a charge imbalance or from M
(``tests/test_samplerbench.py``).

The first runs of the new bench (tt, slow and fast, on the netlists before the gain and
CMFB changes, with 13 pairs in the map) gave these parts:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole magnitude
     - Centre, spread (kHz)
     - ``map_sideband_db``
     - Q/I across CF
     - Lag on I, Q (% of G)
     - ``sideband_db``
     - ``image_running_db``
   * - tt
     - 0.92234
     - 88.23, 0.035
     - 63.3
     - 1.0009, +0.06 deg
     - 7.6, 13.4
     - 42.3
     - 43.0
   * - slow
     - 0.92242
     - 88.20, 0.037
     - 75.5
     - 1.0008, +0.09 deg
     - 4.5, 11.5
     - 44.4
     - 45.4
   * - fast
     - 0.92235
     - 88.00, 0.039
     - 57.6
     - 1.0007, +0.04 deg
     - 8.7, 13.6
     - 42.4
     - 41.9

The centre moves by at most 0.06 kHz between the first and the last 10 pairs, in these runs
and in the sign-off run of this commit, where the free fit moved by 8 kHz.

* The mirror of the wanted tone and the running image rejection (42 to 45 dB) are set by
  the summing nodes' lag at the sample. M alone leaves 58 to 75 dB, and the long record
  below shows the running window charges within 0.14 % and 0.42 degree of the held ones, so
  neither the rotation nor charge lost to the dump path during the make explains it. At a
  boundary the Q integrators have just taken the last tap of ph3, and their opamps still
  owe 11 to 14 % of a window's charge, against 4.5 to 8.7 % on I, whose last tap ended
  5 ns earlier. At tt the state across the feedback capacitors has Q/I = 1.0016 and
  -0.06 degree, and the sampled outputs have 0.988 and -0.56 degree. This explains the Q
  shortfall of about 1.5 % that the first trim test saw between held and running. The
  held ``imagetrim`` bench reads the charges across the feedback capacitors and cannot see
  it. Three fixes were possible: a faster integrator, a later sample with a later
  rotation make, or a production trim that reads the sampled outputs with rotation
  running. The design took the first and the third (integrator speed and production
  trim, below), and the miss, listed as ``running_image`` in signoff/pending while this
  held, left the list with the production trim's figures on the faster opamp.

``make running`` checks the combination once on a long record. It runs 100 windows of the
wanted tone from a settled start (``.ic``), then the same free response and held windows.
It reads the tone and its mirror straight from the outputs, with the transient's poles
taken from M, and it fits the running window charges, x[k+1] - M x[k], window by window.
At tt, on the netlists of this commit (70 CPU minutes):

.. list-table::
   :header-rows: 1

   * - Reading
     - ``gain_db``
     - ``sideband_db``
     - ``image_running_db``
     - Q/I of the window charges
   * - Outputs, straight from the record
     - 13.98
     - 43.3
     -
     -
   * - M with the held charges (as the ``sampler`` bench)
     - 14.00
     - 41.1
     - 44.5
     - 1.0008, +0.06 deg
   * - M with the running charges
     - 13.98
     - 42.8
     - 44.5
     - 0.9994, +0.49 deg

The ``sampler`` bench's reading holds the gain within 0.02 dB of the record and reads the
mirror 2.2 dB low, on the safe side. The running window charges differ from the held ones
by 0.14 % of gain and 0.42 degree of phase, which is the rotation's own effect on the
charges, and it moves the image rejection by less than 0.1 dB. A constant G fits the 100
running windows to 65 uV rms against 38.5 mV a window.

One offset per rotation state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawn core each rotation state makes and breaks its own switches, and so leaves an
offset of its own in the free response. Fitted with one offset for every window, as the
bench first did, that pattern reads as a mirror term of M. The map now takes one offset
per state, x[k+1] = M x[k] + c[k mod 4], where window k runs in rotation state k mod 4
because the phase generator starts the rotation in state 0 at ``start`` and advances it at
every boundary. The 11 pairs of the free response give 11 equations a channel for six
unknowns (M's row and four offsets). The bench prints the offsets as
``offset_i_stateN_uv`` and ``offset_q_stateN_uv``, and the largest of the four steady DC
states that they hold enters the steady swing.

``tests/test_samplerbench.py`` builds synthetic records with the offset pattern that a free
response of the drawn core showed at tt (+153 uV a window on Q in state 0, -61 on I,
-107 on Q and +54 on I) and a map mirror of 45 or 60 dB. The per-state fit reads
``sideband_db`` and ``map_sideband_db`` within 0.01 dB of the long recursion's truth and
each offset within 0.5 uV. A fit with one offset reads 45.8 dB for 45 dB and 46.7 dB for
60 dB, and the test that it misses by more than 0.5 dB is kept beside the test of the
per-state fit.

The ``sampler`` record of commit 43a0037 at tt (extracted core, ``signoff sim
signoff/putsinc.toml sampler --corner tt``), read by its post script with each fit:

.. list-table::
   :header-rows: 1

   * - Figure
     - One offset
     - One offset per state
   * - ``map_residual_uv``
     - 43.2
     - 9.4
   * - ``map_sideband_db``
     - 50.8
     - 56.1
   * - ``sideband_db``
     - 40.8
     - 41.7
   * - ``image_running_db``
     - 46.2
     - 44.3
   * - ``gain_db``
     - 14.001
     - 13.975
   * - ``centre_khz``, ``bandwidth_khz``
     - 87.418, 158.66
     - 87.439, 159.15

The per-state fit leaves 9.4 uV of residual, against 3.7 uV for the held windows. Its
offsets at tt were 40, 46, 92 and 41 uV on I and 68, 177, 48 and 42 uV on Q for states 0
to 3: a common part of about 40 uV, and one state on each channel well above it. The
one-offset fit had read 1.9 dB too much running image rejection and 5.3 dB too little
mirror in M alone. The figures of every corner, on the netlists of this commit, are in the
datasheet.

The ``model`` bench keeps one offset, taken from its held windows. Its free response holds
10 pairs from one window after the rotation starts, too few for four free offsets: on the
``model`` run of this commit at tt (xtrtol 7, below) such a fit read a pole magnitude of
0.894 and a passband gain of 11.20 dB, against 0.925 and 14.13 dB with the held offset
and 13.97 dB from the ``sampler`` bench. Whether the state offsets cause the 0.16 dB
between the two benches' gains has not been shown by a run; ``model_gain`` compares the
model with the ``model`` bench's own transistor gain.

Figures of ``sideband_db``, ``map_sideband_db`` and ``image_running_db`` from earlier runs,
elsewhere in these notes and in the datasheet's table of schematic figures, were read with
one offset and are kept as they were run. The datasheet's table of figures and the README's results
come from the per-state fit.

Trim test with a planted Q-phase lengthening
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make qphase`` lengthens both Q phases by 100 ps (50 ps at each end) or shortens them by
the same, through the bench stimulus. ``imagetrim`` then picks a code at tt on the nominal
die, and the ``sampler`` bench runs on the same die at code 8 and at that code. The running
image rejection is the sampler bench's ``image_running_db``, and the mirror its
``sideband_db``. All figures come from the schematic at tt, on the netlists with the
5.6 kohm input rppd and the current-mirror CMFB amplifier.

.. list-table::
   :header-rows: 1

   * - Q stretch
     - Held Q/I at code 8
     - Code
     - Held image rejection, code 8 / chosen (dB)
     - Running image rejection, code 8 / chosen (dB)
     - Mirror, code 8 / chosen (dB)
   * - -100 ps
     - 0.9840
     - 11
     - 41.9 / 49.0
     - 37.2 / 46.4
     - 40.6 / 40.5
   * - +100 ps
     - 1.0159
     - 5
     - 42.1 / 49.1
     - 49.0 / 41.5
     - 40.1 / 41.9

The held measurement sees the planted error as the ring model predicts (1.6 % of gain for
100 ps), and the trim brings it to 49 dB. The running figures follow the lag at the sample
(running measurement, above). The sampled Q is about 1.2 % short, so the lengthened case
starts near balance and the trim moves it away by 7.5 dB, while the shortened case gains
9.2 dB. The test asks for at least 15 dB of improvement and agreement within 1 dB, so it
failed, and the case was listed (``running_image`` in signoff/pending) until the faster
opamp and the production trim at the outputs (below) took the outputs above 50 dB with
each sign, 18.4 and 24.7 dB above their start. The first run of this test, on
the earlier free fit, read 32.6 / 39.5 and 43.2 / 32.3 dB running, with the same pattern.

The held Q/I ratio moved by 0.76 % for each code step in these runs (1.0159 to 0.9930 over
three codes, and 0.9840 to 1.0070), against 0.518 % in the DC bench ``trimslice``, so the
code choice, which assumes the DC step, overshoots by about half and leaves 0.7 % of gain
error.

Drawn core
----------

``make layout`` draws the core and extracts it. ``layout/pcells.py`` makes every device
once with the kit's KLayout PCells: the 23.09 um Cu of cap_cmim, each multi-finger NMOS of a
steering switch, the rotation gate's NMOS and PMOS, and the substrate and well ties. The
steering switch uses whole multi-finger devices, the same ones as the schematic, in place of
the plan's unit LSB path. Every finger of a main device is 0.15 um wide, as in the slices,
so each LSB is still one finger pair. ``layout/cells.py`` draws the steering switch
(122.4 x 23.8 um) and the rotation gate (17.8 x 5.6 um). ``layout/core.py`` places the
array, the two columns and the buses, and writes ``build/layout/core.gds`` (750.9 x
340.4 um).

The array is 19 columns by 11 rows of units at 26 um pitch, with 8 um of extra height on
each side of the CR row for routing channels. The outer ring is dummy units with both
plates tied to vss. From bottom to top the inner rows hold I+, Q+, I-, Q-, the CR row, and
then Q-, I-, Q+, I+, each of 17 units, so every integrator's 34 CF units are two full rows
mirrored about the CR row. The CR row holds the three units of each rotating capacitor at
places {0, 11, 13}, {1, 9, 14}, {2, 7, 15} and {3, 5, 16}, whose centroid is the centre
column, and five fillers tied to vss. A CF row's bottom plates (the summing node) are
joined on Metal5 and leave at both ends on Metal4. Its top plates (the output) are joined
by a TopMetal1 bar and leave at the right end on TopMetal2. The CR plates reach Metal4
tracks in the channels, bottom plates below the row and top plates above it. The eight
steering switches are stacked left of the array and the 32 rotation gates right of it, and
every net runs on a vertical Metal2 bus, which each stub reaches through a via stack. On
the right, the vdd bus parts the outputs from the summing nodes, and the vss bus parts the
summing nodes from the rotation lines. No rotation gate sits under a summing node's stub.

``signoff run signoff/core.toml`` finds no DRC error in the kit's deck, and LVS matches 240
transistors, 148 capacitors and 33 ports (the 61 dummies are shorted and dropped). The
extraction holds 7279 fF of wiring. Each summing node carries 676 to 686 fF and each
output 284 to 295 fF, against the 180 and 60 fF that the schematic had estimated. About
190 fF of a summing node is the output wiring inside its two steering switches (97 fF
each in the cell's own extraction). The CR
top plates carry 135 to 150 fF and the bottom plates 149 to 161 fF. The largest coupling
between two CR tracks is 45.8 fF (bot0 to bot1), between two nodes at virtual ground. The
design review (rows 18 to 21) worked these through.

* The first LVS put every CR bottom plate on vss and joined the four top plates. The
  channel tracks are 0.6 um wide at a 1.4 um pitch, but their extension to the buses was
  drawn 2 um wide, which merged them. The extension now keeps the track's width.
* Magic writes every finger as a transistor of its own, 3704 against the schematic's 240.
  With that netlist the ``rotswitch`` bench at slow had not finished after its 5 minutes
  (21 operating points done), against 36 s on the schematic.
  ``python/putsinc/fingers.py`` merges parallel fingers of equal length, gate and nodes
  into one device with ``ng`` fingers, summing widths, junction areas and perimeters. The
  same bench then took 51 s and read 10.97 ns. Both configurations name the merged
  netlist as ``extracted``, and the ``pex`` check of ``signoff/core.toml`` holds it to
  the schematic and to Magic's capacitance.
* On the first extraction the ``sampler`` bench read a mirror of 34.7 dB at tt (41.4 dB on
  the schematic), a bandwidth of 166.6 kHz and a map residual of 192 uV (1.5 uV). A
  free-response deck, 4 windows of tone and 12 free windows from a settled start, was run
  at tt with the core netlist varied (runs in the project's build folder, not in CI). It
  read the map's mirror and residual as below, so the couplings between signal nets caused
  it, and among them the rotation lines.

  .. list-table::
     :header-rows: 1

     * - Core netlist
       - Map mirror (dB)
       - Residual (uV)
     * - schematic, estimated wire loads (previous commit)
       - 59.5
       - 0.19
     * - extracted, no wiring capacitance
       - 59.1
       - 0.29
     * - extracted, capacitance to the supplies only
       - 51.1
       - 10.6
     * - extracted, all
       - 24.1
       - 213
     * - extracted, without the rotation lines' couplings
       - 44.7
       - 25.6
     * - extracted, without the CR plates' couplings, those among the summing nodes, those
         among the CR tracks, or those between plates of different CRs (four runs)
       - 24.1 to 24.5
       - 207 to 224
     * - redrawn, supply buses between groups
       - 43.1
       - 34.5
     * - redrawn, also no gate under a summing stub
       - 43.4
       - 30.2
     * - redrawn, without the CR plates' couplings
       - 50.4
       - 11.2
     * - redrawn, with only the couplings to the supplies and each integrator's own
         output to summing node
       - 50.5
       - 11.1

  The rot0 bus ran beside the sqn bus (14.6 fF) and the summing stubs crossed the gates'
  pins, so each rotation state put a different charge into each summing node. That is a
  pattern of period four at the outputs, which the one-window map cannot hold. The vdd
  and vss buses now part the groups, and the gate column leaves a gap under every
  summing stub, which brings each summing node's coupling to the four rotation lines
  within 0.5 fF. On the redrawn core, the same deck without the CR plates' couplings read
  50.4 dB and 11.2 uV, and without every coupling between signal nets but each
  integrator's own output to its summing node 50.5 dB and 11.1 uV. The CR plates'
  couplings are therefore the next cause, and the capacitance to the supplies accounts
  for the rest down from 59 dB, in a way these runs do not show. Shields between the CR
  tracks and between CR units of different capacitors are the next step, and are not
  drawn yet.
* The ``phdrv`` bench read the switches' threshold from device names inside the core,
  which the extracted netlist does not keep, and ngspice stopped. The bench now reads it
  from replica devices of the same size beside the core. The ``noise`` bench placed one
  ``core_steer`` subcircuit, which the extracted netlist does not have, and now measures
  the dump path through the whole core. Its current there included the junction leakage
  of all eight switches (9.4 kohm at fast, 85 C), so it now subtracts a run with sip back
  at ``vgnd`` (11.6 kohm).
* ``signoff extract`` refuses a layout that does not match the schematic, so a fault
  planted in the drawing would stop ``make layout`` before any check. The layout fault's
  build therefore draws only the GDS (``make gds``), and LVS catches it. The rotation gate
  fault changes the schematic and the drawing alike, so its extraction matches, and the
  ``rotation_switch`` row catches it at 238.8 ns at slow.

Phase generator and co-simulation
---------------------------------

Every bench whose circuit runs with clocks (``sampler``, ``imagetrim``, ``alias``,
``phdrv``, ``model`` and the production trim) takes ``ph[3:0]`` and ``rot[3:0]`` from
``rtl/phasegen.sv`` through ngspice's d_cosim with Icarus (``benches/phasegen.inc``). The
bench clock, ``rst_n`` and ``rot_en`` pass through an ``adc_bridge`` at half supply. Each
logic output carries 100 ps of clock-to-output delay in a ``d_buffer`` and leaves through a
``dac_bridge`` with 50 ps edges, then through the same 100 ohm as the earlier sources. The
clock is placed so that the phase edges cross half supply where the source edges did. The
benches ``rotswitch``, ``trimslice`` and ``coreslice`` hold static gates and have no logic.

Four failures came with the co-simulation:

* Icarus starts once in an ngspice process. A second analysis in the same process (an
  ``op`` before the ``tran``, or a second ``tran`` after ``reset``) hung or failed in the
  runs of the trim bench. Every measurement with the logic is now its own ngspice process.
  The header's fixed seed gives each process the same mismatch draw, which a run of two
  processes with one seed showed.
* When the Icarus image is missing, ngspice only warns, and in 11 of 20 runs of a small
  deck it hung until a 20 s limit stopped it (the other 9 ended). A test of that case hung
  for 25 minutes. ``imagetrim.run_ngspice`` now checks every ``sim_args`` image before it
  starts ngspice, and the test fails at once.
* The model bench's transistor run failed at slow with "Transient op failed" (its first
  run, on the extracted core). A copy of the deck with the logic replaced by fixed levels
  failed the same way with every rotation input low, and converged with ``rot_in0`` high.
  Until the logic's first clock every rotation switch is open, so the rotating capacitors
  float at the operating point. ``benches/settled.inc`` now gives their plates the
  settled levels (top at vcmo, bottom at vgnd) with ``.ic``, and the same deck converges at
  slow. ``imagetrim``, ``alias`` and the production trim use the same file.
* ngspice lowercases the deck, and with it the path in ``sim_args``. The decks of
  ``imagetrim``, ``model`` and the production trim named the image by its absolute path, so in
  a clone under a folder with capitals d_cosim reported "Unable to open input file". One run
  failed, and in another ngspice waited at 1 % CPU. signoff names the image of a plain deck by
  a link in the run folder (``./cosim667`` in one run). ``imagetrim.bench_file`` now names it
  ``./phasegen.vvp`` in the same way, and ``imagetrim.link_image`` places that link in each
  run folder. ``imagetrim.run_ngspice`` refuses an image name with capitals before it starts
  ngspice, and kills ngspice at the first line in which d_cosim reports that it cannot load
  its image.

The logic bench (``tb/phasegen_tb.sv``, ``make logic``) checks phase order, one-hot at every
clock, 32 taps a window, the rotation order I+, Q-, I-, Q+, the position of ``sync``, the
hold and release of ``rot_en`` and a reset in mid-window, around the model. The reset test
(``tb/phasegen_reset_tb.sv``) starts from unknown registers with ``rot_en`` unknown and
counts every X or Z on an output after two reset edges.

The OpenROAD flow (``flow/run.py``, ``make flow``) runs the kit's stock flow on
``phasegen`` with sg13g2 cells. It repairs timing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with 0.1 ns of margin, and then times the routed design at
each corner with its own Liberty, the extracted SPEF and a 5 % derate. Outputs carry 20 fF
and 1 ns of output delay, which keeps part of the phase for the analog driver. Only the
nominal RC set is extracted, and the flow stops after detailed routing. The core is 75 um
square in a 110 um die, because the platform's TopMetal1 straps do not fit a smaller one.

Real-number model
-----------------

``model/putsinc_model.sv`` integrates the transconductor's current, gm (v + a3 v^3) with
its input noise, into the four integrators as ``phasegen``'s phases steer it. The Q share
carries the Q gain error and the trim step, and a Q skew delays the Q edges. Each output
follows its state through one pole of the opamp's settling time, scaled by the finite gain
A/(1 + A), and at a boundary the rotating capacitors share charge with the feedback
capacitors as CF and CR set, with kT/C noise from a seeded generator. The ``model`` bench
(``benches/model.py``) takes every parameter from block runs at the corner it runs at:
gm and a3 from the two-tone ``im3`` deck, the opamp's gain at 10 kHz (on the idle Q
loops) and its settling time (from the slowest of the four loops' crossovers) from the
``integrator_loop`` deck, the noise densities and the dump resistance from the
``.noise`` deck, CF and CR from the core netlist's unit counts and one unit's capacitance
at the corner, and the Q gain and skew from the transistor run's window charges. The
transistor run holds the rotation for six windows at input phases of 0, 120 and 240
degrees and then runs it for a free response of ten windows. Its passband gain comes from
the held charges and the fitted one-window map, and the model's from 1024 windows of the
same tone in Icarus after 160 windows of settling.

The development runs (``signoff sim signoff/putsinc.toml model --corner C``, extracted
core) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gm (uS)
     - 170.75
     - 158.73
     - 185.17
   * - a3 (1/V^2)
     - -0.238
     - -0.256
     - -0.233
   * - opamp loop gain at 1 kHz
     - 357.5
     - 411.2
     - 241.8
   * - CF, CR (pF)
     - 27.32, 2.41
     - 30.03, 2.65
     - 24.60, 2.17
   * - transistor passband gain (dB)
     - 14.133
     - 12.877
     - 15.652
   * - model passband gain (dB)
     - 14.196
     - 12.740
     - 15.795
   * - ``gain_error_db``
     - 0.063
     - 0.137
     - 0.143
   * - ``sndr_db``
     - 75.6
     - 77.2
     - 75.1
   * - CPU (s)
     - 890
     - 1020
     - 1212

The tt and fast runs were made before the rotating capacitors got their ``.ic`` (phase
generator and co-simulation, above), and the slow run after it. All three were made with
the first opamp and the lumped loop bench.

With the faster opamp the ``model`` bench takes the loop gain at 10 kHz on the idle Q
loops and the settling time from the slowest crossover of the four loops of the drawn
core (``integrator_loop``). Its runs on commit e7fc5a3 (``signoff sim signoff/putsinc.toml
model --corner C``, extracted core, beside other runs on the 8 cores) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gm (uS), a3 (1/V^2)
     - 170.75, -0.238
     - 158.73, -0.256
     - 185.17, -0.233
   * - opamp gain at 10 kHz, settling time (ns)
     - 2892, 0.865
     - 2778, 0.675
     - 2443, 0.985
   * - CF, CR (pF)
     - 27.32, 2.41
     - 30.03, 2.65
     - 24.60, 2.17
   * - transistor passband gain (dB), Q/I, Q skew (ps)
     - 14.416, 1.00001, +4.98
     - 13.017, 0.99907, +4.39
     - 16.022, 1.00022, +5.09
   * - model passband gain (dB)
     - 14.218
     - 12.758
     - 15.832
   * - ``gain_error_db`` (``model_gain``)
     - 0.198
     - 0.259
     - 0.190
   * - ``sndr_db`` (``model_sndr``)
     - 74.5
     - 76.3
     - 74.0
   * - CPU (s)
     - 960
     - 1707
     - 1071

The tt and fast figures equal those of the whole sign-off run of the working tree of
741949a. The slow run's ``integrator_loop`` deck took 502 s of CPU against 31 to 39 s at
the other corners; why has not been looked into by a run.

Planted faults
--------------

Four planted faults run in CI, each a patch that ``signoff`` applies to a copy:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``rotation_pmos_gate``
     - the PMOS of every rotation gate takes the NMOS's gate signal
     - ``rotation_switch``
   * - ``gm_tail_multiplier``
     - the tail of the transconductor's local feedback amplifier left at one bias unit in
       place of 24
     - ``im3``
   * - ``cf_row_to_q`` (``signoff/core.toml``)
     - the top I+ row of the capacitor array wired to Q+
     - LVS
   * - ``rotation_wrap``
     - the rotation counter wraps after rot2, so the Q+ place never comes
     - ``logic_bench``

``gm_tail_multiplier`` moves the model's figures too. The ``model`` bench at tt on a copy
with the patch (``signoff sim signoff/putsinc.toml model --corner tt`` in that copy) read
gm 151.46 uS and a3 -0.906 1/V^2 against 170.75 uS and -0.238 1/V^2, a model passband gain
of 13.116 dB against 14.196 dB and an SNDR of 72.2 dB against 75.6 dB. The model still
follows the faulty transistors within 0.22 dB, so ``model_gain`` does not catch it, and
``im3`` (-43.3 dBc against -45) does. ``tb/run.py`` on a copy with ``rotation_wrap`` read
``failures = 12019``.

Production trim
---------------

``python/putsinc/production.py`` is the procedure a tester runs, with rotation on. It
reads I and Q at the window boundaries for a 50 MHz tone at input phases of 0 and 90
degrees and for each inverted tone, recovers the window charge as the mean of
x[n+1] - M x[n] with M from the netlist's CF and CR, and takes half the difference of each
inverted pair. It measures at code 8 and at codes 0 and 15 for the step, picks the code
that brings Q's gain to I's, and measures again there. A settled record gives the same
charge as (I - M) x.

On the model (``tests/test_production.py``, 80 windows a record, the last 16 pairs used)
the procedure finds the planted Q gain errors and trims them:

.. list-table::
   :header-rows: 1

   * - Case
     - Before trim (dB)
     - After trim (dB)
     - Code
   * - Q gain -3 %
     - 36.2
     - 60.2
     - 12
   * - Q gain -1 %
     - 45.5
     - 55.3
     - 9
   * - Q gain +1 %
     - 46.3
     - 57.1
     - 7
   * - Q gain +3 %
     - 36.7
     - 59.5
     - 4
   * - Q 50 ps late
     - 43.3
     - 43.3
     - 8
   * - Q 50 ps early
     - 41.1
     - 41.1
     - 8

The two skew cases stay below 45 dB, because a gain trim cannot remove a phase error of
0.78 and 1.01 degrees. They are listed misses of the test, with these figures. A trim with
its direction reversed moves the +3 % case from 36.7 to 30.7 dB at code 12 and fails the
test.

``make production`` runs the procedure once on the transistors at tt (extracted core) with
a planted Q-phase change of +100 and -100 ps. Each code is one ngspice process of 17
windows from the settled start: one window to settle and four tone segments of four
windows (0 and 180 degrees, then 90 and 270), the first window after each switch dropped.
The reader was first written to take the voltage across the feedback capacitors, as the
held benches do, and then changed to the outputs, which is all that a tester can read. Both
runs are kept here:

.. list-table::
   :header-rows: 1

   * - Q stretch
     - Read at
     - Code 8: Q/I, phase (deg), image rejection (dB)
     - Step a code
     - Chosen code: Q/I, phase (deg), image rejection (dB)
   * - +100 ps
     - feedback capacitors
     - 1.01896, -0.118, 40.49
     - 0.718 %
     - code 5: 0.99812, -0.079, 58.65
   * - -100 ps
     - feedback capacitors
     - 0.98581, -0.088, 42.87
     - 0.706 %
     - code 10: 1.00025, -0.118, 59.71
   * - +100 ps
     - outputs
     - 1.01018, -1.364, 37.76
     - 0.713 %
     - code 7: 1.00368, -1.334, 38.58
   * - -100 ps
     - outputs
     - 0.97543, -1.366, 35.28
     - 0.696 %
     - code 12: 1.00347, -1.447, 37.89

Read across the feedback capacitors the trim gains 18.2 and 16.8 dB. At the outputs the
same dies show Q about 1 % shorter and about 1.25 degrees later at every code. That is the
summing nodes' lag at the boundary sample (running measurement, above), which a gain trim
cannot remove. The trim brings the outputs' Q/I to within 0.4 % of one, and the image
rejection at the outputs moves only from 37.76 to 38.58 dB and from 35.28 to 37.89 dB, held
near 38 dB by the phase. The running-image entry in signoff/pending keeps these figures. The +100 ps run across the feedback capacitors was
made before the rotating capacitors got their ``.ic``, and its start state differed by
less than 0.6 mV, against 30 mV of tone charge a window. Each sign cost 62 to 75 CPU
minutes, and codes 8, 0 and 15 run as three processes at once.

All of the above is the first opamp. With the faster opamp (integrator speed, below) the
summing nodes' lag at the sample falls from 12.8 to about 2 % on Q, and ``make
production`` was run again on it, with the decks at ``xtrtol=7`` as in ``imagetrim``
(CPU time, below), through ``signoff sim benches/production.toml production`` on commit
e7fc5a3: at tt with the planted Q-phase change of each sign (``make production``), and at
slow on the first two mismatch seeds (``make production-slow``, no planted change), all on the extracted
core and all read at the outputs:

.. list-table::
   :header-rows: 1

   * - Die
     - Code 8: Q/I, phase (deg), image rejection (dB)
     - Step a code
     - Chosen code: Q/I, phase (deg), image rejection (dB)
     - Gain (dB)
   * - tt, +100 ps
     - 1.01956, +0.007, 40.28
     - 0.585 %
     - code 5: 1.00234, -0.001, 58.65
     - +18.4
   * - tt, -100 ps
     - 0.98786, +0.003, 44.28
     - 0.571 %
     - code 10: 0.99939, +0.021, 69.03
     - +24.7
   * - slow, seed 1
     - 1.00352, -0.007, 55.11
     - 0.558 %
     - code 7: 0.99857, +0.004, 62.88
     - +7.8
   * - slow, seed 2
     - 0.99899, -0.059, 62.83
     - 0.598 %
     - code 8 kept: 62.83
     - 0

The outputs now lag the charge by less than 0.06 degree at every code, against about
1.3 degrees with the first opamp, so the gain trim reaches the outputs: both planted dies
end above 50 dB at the outputs and at least 12 dB above their start, and both slow seeds
end at 62.8 to 62.9 dB. The step a code at the outputs is 0.56 to 0.60 %, against 0.70 to
0.72 % with the first opamp and 0.518 % in the DC bench ``trimslice``; the procedure
measures it on each die, so it needs no fixed figure. On the same two seeds the held
``imagetrim`` bench kept code 8 and read 72.23 and 66.42 dB at the slow corner (63.07 and
70.96 dB at the tester's 27 C and 1.2 V), where the outputs read 55.11 and 62.83 dB at
code 8. The two benches differ in what they read (the feedback capacitors with the
rotation held, or the outputs with it running), and the difference between them on seed 1
has not been traced further by a run.
The case left signoff/pending (``running_image``) with these figures. Each sign took 72 to
82 CPU minutes of ngspice (58 to 72 for the slow seeds), with 13 ngspice runs and the
sign-off of a clean clone sharing the 8 cores.

With the faster opamp of the slow-hot crossing, drawn and extracted like the core, ``make
production`` ran again on commit e50004a at tt:

.. list-table::
   :header-rows: 1

   * - Die
     - Code 8: Q/I, phase (deg), image rejection (dB)
     - Step a code
     - Chosen code: Q/I, phase (deg), image rejection (dB)
     - Gain (dB)
   * - tt, +100 ps
     - 1.0192, +0.055, 40.44
     - 0.572 %
     - code 5: 1.0023, +0.049, 58.18
     - +17.7
   * - tt, -100 ps
     - 0.98787, +0.051, 44.27
     - 0.558 %
     - code 10: 0.99904, +0.068, 62.39
     - +18.1

Both signs took 68 CPU minutes and 36 minutes of wall time together, three ngspice runs at
once on four cores beside two CI runs. The slow seeds (``make production-slow``) were not
run again with this opamp.

Integrator speed
----------------

The outputs that a next stage samples are the state across the feedback capacitors plus
what the summing nodes still owe at the boundary. With the first opamp the loop crossed
over at 73 MHz in the lumped loop bench, the running image rejection at the outputs read
44.1 to 44.6 dB at code 8, and the production trim at the outputs stalled near 38 dB
(production trim, above).

Cause
~~~~~

The ``opamp`` cell was replaced, in a copy outside the product, by a behavioural one of
80 dB with one pole and a 20 ohm output, its internal node clamped to the rails so that the
supply ramp cannot wind it up, and the ``sampler`` bench ran on the extracted core at tt
for four unity-gain frequencies (``signoff sim signoff/putsinc.toml sampler --corner tt
--at=opamp_ugb=...``). The lag is the part of the summing nodes' state at the boundary
that follows the tone, as a share of the channel's own window step. Q/I and the phase
error are those of the wanted tone's state as sampled at the outputs.

.. list-table::
   :header-rows: 1

   * - Opamp
     - Lag I, Q (%)
     - Q/I, phase error (deg) at the outputs
     - ``image_held_db``
     - ``map_sideband_db``
     - ``image_running_db``
   * - first opamp (73 MHz in the lumped bench)
     - 8.18, 12.84
     - 0.9868, -0.55
     - 63.7
     - 56.2
     - 44.2
   * - one pole, 100 MHz
     - 0.04, 2.07
     - 1.0007, -0.08
     - 57.4
     - 62.0
     - 54.5
   * - one pole, 200 MHz
     - 0.02, 1.13
     - 1.0003, -0.10
     - 57.2
     - 61.2
     - 55.3
   * - one pole, 300 MHz
     - 0.01, 0.77
     - 1.0002, -0.11
     - 57.1
     - 59.5
     - 54.6
   * - one pole, 500 MHz
     - 0.01, 0.46
     - 1.0000, -0.12
     - 57.0
     - 58.1
     - 53.7

The Q lag falls as the unity-gain frequency rises, because the last phase of a window is
Q's and its current stops only at the boundary. The image rejection at the outputs stays
within the fit's spread from 100 to 500 MHz, so a one-pole loop of 100 MHz already holds
50 dB, while the first opamp's loop did not. The lag and the rest of the imbalance add as
vectors. Recomputed on each record with the lag set to zero, the image rejection reads
53.0 to 53.6 dB, the first opamp's record included (53.2 dB), so its lag alone took the
figure to 44.2 dB. With the lag scaled by 5 the 100 MHz record falls to 49.3 dB. The
first opamp's record is the ``sampler`` bench of commit eb8d047 at tt, read again by this
post script.

The limit of ``pins_lag`` follows from these runs. At the centre the state is 12.9 times a
window step (1 / (1 - 0.922)), so a lag difference d between I and Q, as a share of the
window step, leaks d / (2 x 12.9) of the wanted tone onto the image. Without the lag the
outputs read 53.5 dB, a leak of 2.1e-3. For 50 dB (3.16e-3) with the two leaks in phase,
the lag may add 1.05e-3, so d may reach 2.7 %. The I lag stays at 0.2 % or less, because
I's last phase ends 5 ns before the boundary, so each channel is held to 2.5 %.

Loop bench on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An AC run of the extracted core alone at tt, held in phase 0 and rotation state 0, gave
2.08 pF from an I summing node to ground and 2.61 pF from a Q summing node (the
transconductor's output not counted), 29.85 pF of CF and CR, and 0.50 pF on each output
from the rotation gates. The lumped bench had 0.3 pF and a CR on two integrators only. The
``integrator_loop`` bench now holds the drawn core in phase 0 and rotation state 0 at code
8, so that every integrator has one CR and each summing node its drawn switches, trim
slices and wiring. The first opamp crossed over there at 49.5 MHz on I and 52.1 MHz on Q,
with 58.7 degrees at tt, against 73 MHz and 68.8 degrees in the lumped bench.

* The lumped bench's operating point came from 1.1 Gohm rhigh paths and the CMFB. With the
  drawn core the I summing nodes also see the dump path through the transconductor's
  output, and at slow the operating point failed (gmin and source stepping failed,
  ``vgnd`` read 0.16 V and the I outputs 1.05 V). The same failure came with the first
  opamp. DC-only servos now hold every output at vcmo (1 mA/V behind a 1e9 H choke), and a
  bench source sets ``vctl`` by secant steps for no common-mode current into I, as in the
  ``im3`` bench. Servos of 1 uA/V could not take the transconductor's common-mode current
  and drove the secant off its range.
* In phase 0 the I loops fall below unity gain near 200 Hz, because of the dump path, and
  their phase turns a whole lead below the crossover. The sweeps start at 10 kHz, and the
  phase margin reads the lag at the crossover in (-360, 0] degrees. Unwrapped from 1 Hz,
  the I loop of the first cut read 421.7 degrees for a margin of 61.7.
* The model's opamp gain is now read at 10 kHz on the idle Q loops.

Opamp
~~~~~

The second stage's load is about 4 pF: the 1 pF next stage, the 0.5 pF of rotation gates,
the summing node through CF, and the opamp's own drains. Each step below was one run of
the loaded loop bench at tt (probe on Q+), with the netlist of the step before it.

.. list-table::
   :header-rows: 1

   * - Step
     - Crossover (MHz)
     - Margin (deg)
   * - first cut: pair 96/0.5 um at 80 uA, second stage 192/0.25 um at 1.0 mA, Cc 0.8 pF,
       Rz 0.85 kohm
     - 143.6
     - 65.9
   * - Cc 0.55 pF
     - 184.3
     - 45.5
   * - Rz 1.3 kohm (zero below the crossover lifts it)
     - 183.1
     - 66.3
   * - Rz 1.8 kohm
     - 249.8
     - 48.5
   * - Rz 2.6 kohm
     - 299.7
     - 25.1
   * - Rz 1.3 kohm, second stage 288/0.25 um at 1.5 mA
     - 178.2
     - 71.5
   * - Rz 1.3 kohm, second stage 128/0.25 um (less gate capacitance on the first stage's
       output)
     - 178.2
     - 69.2
   * - Rz 1.3 kohm, second stage 128/0.13 um
     - 227.9
     - 77.1
   * - Rz 1.3 kohm, second stage 128/0.18 um
     - 202.6
     - 73.0
   * - second stage 96/0.18 um at 0.64 mA, Rz 1.56 kohm
     - 211.2
     - 65.0

The pole that limited the margin is the nulling resistor's, Rz times the gate capacitance
of the second stage, so the second stage is short. At 0.13 um the kit gives that device
47 fF of gate capacitance for 16.6 um2 of gate, a third of the 0.18 um device's per
area, so the design does not rest on the minimum length. At 0.64 mA and Rz 1.56 kohm the
slow corner read 58.1 degrees at 275 MHz, fast 63.9 degrees at 179 MHz, and the tail's
margin over its Vdsat at slow was 0.100 V.

* A pair of 128 um for more headroom read 57.2 degrees at tt and 48.0 at slow, because its
  drains load the fold node.
* Rz of 1.3 kohm read 68.1 degrees at slow and 63.0 at fast, but only 179 MHz at tt and
  161 MHz at fast.
* The built opamp has Rz 1.43 kohm, and its bias diode and unit copies run at 0.42 uA/um
  (24 um at 10 uA), which lowers the tail's Vdsat. The loop bench reads 66.7 degrees at
  196 MHz at tt, 63.0 at 252 MHz at slow and 63.6 at 170 MHz at fast, and the tail keeps
  0.107 V at slow. Each opamp draws about 0.95 mA.

Whole sampler
~~~~~~~~~~~~~

The whole ``signoff run signoff/putsinc.toml`` of this change (8 cores, beside other
runs, extracted core) read these ``sampler`` figures at code 8 without mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``image_running_db`` (row ``pins_image``, at least 50 dB)
     - 58.07
     - 60.12
     - 59.78
   * - ``lag_i_pct``, ``lag_q_pct`` (row ``pins_lag``, at most 2.5 %)
     - 0.20, 2.04
     - 0.12, 1.95
     - 0.17, 2.02
   * - ``image_held_db``
     - 57.19
     - 57.81
     - 56.91
   * - ``map_sideband_db``
     - 62.07
     - 64.94
     - 68.24
   * - ``sideband_db``
     - 57.32
     - 59.98
     - 60.54
   * - ``gain_db``
     - 14.13
     - 12.68
     - 15.72
   * - ``startup_ns``
     - 1501
     - 2056
     - 1301
   * - ``swing_max_v``
     - 0.274
     - 0.234
     - 0.327
   * - ``power_mw`` (judged at tt)
     - 5.64
     - 4.64
     - 6.67

With the first opamp the same bench read ``image_running_db`` 44.16, 44.62 and 44.08 dB
and ``gain_db`` 13.97, 12.56 and 15.57 dB (run of commit 382b027), and 2.41 mW at tt.

The running image rejection at the outputs falls with the sample instant. At tt it reads
58.1 dB at the boundary, 52.6 dB 0.5 ns later and 46.9 dB 1 ns later (``sampler`` figures
``image_running_db_0p5ns`` and ``_1ns``), because the rotation make at 0.3 ns and the next
window's first I charge move the outputs. A next stage must sample within 0.5 ns of the
boundary, before the rotation switches make.

The start-up at the eight crossings of process (ss, ff), supply (1.08, 1.32 V) and
temperature (-40, 85 C) with typical passives has its own deck, ``benches/startup.sp``,
the ``sampler`` deck up to its free response, run once with ``signoff sim
benches/crossings.toml startup --corner NAME`` (extracted core, about 30 CPU minutes each
on this machine, eight at once on six cores). Every crossing starts within the 4 us asked
of it:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - ``startup_ns``
   * - ss_cold
     - ss, 1.08 V, -40 C
     - 1817
   * - ss_low_hot
     - ss, 1.08 V, 85 C
     - 3811
   * - ss_high_cold
     - ss, 1.32 V, -40 C
     - 1257
   * - ss_high_hot
     - ss, 1.32 V, 85 C
     - 1921
   * - ff_low_cold
     - ff, 1.08 V, -40 C
     - 1181
   * - ff_low_hot
     - ff, 1.08 V, 85 C
     - 2181
   * - ff_high_cold
     - ff, 1.32 V, -40 C
     - 931
   * - ff_high_hot
     - ff, 1.32 V, 85 C
     - 1456

The slowest is ss at 1.08 V and 85 C, 3811 ns, which no CI corner holds (slow is cold, and
its start-up reads 2056 ns). At the CI corners the start-up reads 1301 to 2056 ns, against
2213 ns and less with the first opamp.

CPU time
--------

Every clocked bench (``sampler``, ``imagetrim``, ``alias``, the transistor deck of ``model``)
carries the phase generator's XSPICE devices, and ngspice then lowers the truncation-error
tolerance trtol from 7 to 1 (its log says "Reducing trtol to 1 for xspice 'A' devices")
unless ``xtrtol`` sets another value. The first 1.3 us of the ``sampler`` deck at tt (one
ngspice process each, four at once) took:

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU (s)
     - Accepted, rejected time points
   * - trtol 1 (as the benches ran), Sparse 1.3 solver
     - 104
     - 25,392, 6,029
   * - ``xtrtol=7``
     - 68
     - 17,422, 2,264
   * - trtol 1, KLU solver
     - 98
     - 25,392, 6,029
   * - ``xtrtol=7``, KLU solver
     - 68
     - 17,422, 2,264

The models' evaluation takes 61 of the 70 s (ngspice's ``rusage``: matrix load) and the
factorisation under 5 s, so the solver does not matter and the number of time points
does. A cap on the step does not either (kit notes).

Convergence runs at tt
~~~~~~~~~~~~~~~~~~~~~~

Each setting was run at tt on the extracted core with ``signoff sim signoff/putsinc.toml
BENCH --corner tt`` before it went in, with other runs beside it on the 8 cores. Before is
commit 43a0037 (trtol 1); after is ``xtrtol=7``. Both sampler records are read with one
offset per rotation state.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Before
     - After
     - Allowed change
   * - ``sampler`` ``gain_db``
     - 13.975
     - 13.972
     - 0.02 dB
   * - ``sampler`` ``centre_khz``
     - 87.439
     - 87.443
     - 0.1 kHz
   * - ``sampler`` ``image_running_db``
     - 44.29
     - 44.16
     - 0.3 dB
   * - ``sampler`` ``sideband_db``, ``map_sideband_db``
     - 41.70, 56.12
     - 41.72, 56.23
     -
   * - ``sampler`` ``startup_ns``, ``power_mw``, ``swing_max_v``
     - 2180.5, 2.4078, 0.2708
     - 2180.5, 2.4088, 0.2707
     -
   * - ``sampler`` CPU (s)
     - 607
     - 347
     -
   * - ``alias`` ``suppression_db``
     - 36.80
     - 36.82
     - 0.3 dB
   * - ``alias`` CPU (s)
     - 81
     - 48
     -
   * - ``model`` transistor gain (dB), ``gain_error_db``
     - 14.138, 0.057
     - 14.131, 0.064
     - 0.02 dB on the gain
   * - ``model`` transistor deck, whole bench CPU (s)
     - 196, 254
     - 127, 183
     -

The held ``imagetrim`` bench reads Q/I to a few parts in 10^4, where its image rejection
lies at 55 to 75 dB and 0.3 dB is a change of 3 % of the imbalance. Its tester step
(27 C, 1.2 V, code 8) on the mismatch seeds at tt, as Q/I and image rejection in dB, with
runs at reltol 1e-4 for reference. The CPU of a step depends on how many runs shared the
8 cores (from 4 to 11), so it is given as a range:

.. list-table::
   :header-rows: 1

   * - Settings
     - Seed 1
     - Seed 2
     - Seed 3
     - CPU a step (s)
   * - reltol 1e-4, trtol 1
     - 1.001499, 56.58
     -
     -
     - 196
   * - reltol 1e-4, ``xtrtol=7``
     - 1.001465, 56.62
     -
     - 1.000749, 66.53
     - 123
   * - reltol 1e-3, trtol 1 (as built)
     - 1.001430, 56.70
     - 1.002222, 59.09
     - 1.000770, 66.36
     - 122
   * - reltol 1e-3, ``xtrtol=2``
     - 1.001324, 56.81
     - 1.002053, 59.78
     - 1.000588, 67.81
     - 60 to 89
   * - reltol 1e-3, ``xtrtol=3``
     - 1.001356, 56.83
     - 1.002154, 59.37
     - 1.000775, 66.38
     - 56 to 83
   * - reltol 1e-3, ``xtrtol=7``
     - 1.001032, 57.15
     - 1.002109, 59.55
     - 1.000706, 66.98
     - 79
   * - reltol 5e-4, ``xtrtol=7``
     - 1.001288, 56.84
     -
     - 1.000738, 66.67
     - 87 to 90
   * - reltol 3e-4, ``xtrtol=7``
     - 1.001044, 57.14
     -
     - 1.000684, 67.02
     - 91 to 99
   * - reltol 3e-4, ``xtrtol=3``
     - 1.001448, 56.65
     -
     - 1.000755, 66.45
     - 111 to 120

The bench as built lies within 7e-5 in Q/I and 0.17 dB of the runs at reltol 1e-4.
Only ``xtrtol=3`` stayed within 0.3 dB of it on all three seeds (0.13, 0.27 and 0.02 dB),
while ``xtrtol=2`` moved 0.69 and 1.45 dB on seeds 2 and 3: the figure does not converge
steadily with trtol at reltol 1e-3, so a pass at tt would say little of slow and fast, and
``imagetrim`` kept trtol 1 with the first opamp. Two shorter records were tried on the
three seeds at tt with trtol 1 and were not taken:

* Three input phases (0, 120 and 240 degrees, fitted for the tone and an offset) and one
  settling window in place of four phases and two: Q/I 0.99945, 1.00041 and 0.99910
  against 1.00143, 1.00222 and 1.00077 as built. Four phases with one settling window read
  0.99977 and 0.99918 on seeds 1 and 3, so the circuit has not settled one window after the
  ``.ic`` start.
* Three input phases with two settling windows: seed 1 1.00152 and -0.120 degree (57.75
  dB), seed 3 1.00094 and +0.062 degree (62.89 dB), against -0.146 and +0.033 degree as
  built, 3.5 dB off on seed 3.

With the faster opamp (integrator speed, above) the tester step at tt took 790 to 886 s
of CPU a seed with trtol 1, beside seven to ten other runs on the 8 cores, and by the
estimate of the CPU of the whole run (below) ``.ci/run`` would no longer keep to its 100
minutes on two cores. The same three seeds with ``xtrtol=7`` (``signoff sim
signoff/putsinc.toml imagetrim --corner tt``, in a copy with only that change) read:

.. list-table::
   :header-rows: 1

   * - Settings
     - Seed 1 (dB)
     - Seed 2 (dB)
     - Seed 3 (dB)
     - Wall time beside the same runs
   * - trtol 1
     - 62.22
     - 63.79
     - 96.09
     - 22 minutes
   * - ``xtrtol=7``
     - 64.15
     - 64.35
     - 98.80
     - 13 minutes

Each seed kept code 8. 1.9 dB at 62 dB is a change of about 3e-4 in the imbalance,
against a trim step of 7e-3 and a limit of 35 dB, so ``imagetrim`` now runs with
``xtrtol=7`` like the other clocked benches, and its figures at every corner in the
README and the datasheet come from that setting. At slow and fast the same setting was run once beside the
whole run, with twelve to fourteen runs on the 8 cores, and five of the six seeds hit the
bench's 40-minute limit. The one that finished, seed 2 at slow, read 70.96 dB at code 8
and 66.42 dB at the corner with the code chosen at 27 C and 1.2 V. Run again with
``signoff sim`` on commit 5590ee0, on six free cores, every seed finished and kept code 8:
72.23, 66.42 and 59.00 dB at slow and 61.01, 60.56 and 71.29 dB at fast after trim (63.07,
70.96 and 70.21 and 62.48, 61.97 and 76.21 dB at the tester's 27 C and 1.2 V). These are
the figures of the datasheet's table.

The ``sampler`` bench's held windows were also tried at three input phases in place of
four (``xtrtol=7``, tt): ``gain_db`` 13.970 against 13.972 and ``image_running_db`` 44.12
against 44.16, but the held fit then has no residual left to check it (``held_residual_uv``
3.45 uV with four phases), and the run took 355 s against 347 s, so four phases stay. The
ramp record still runs 32 windows, so that it can see a start-up of up to 5 us, and the
free response keeps its 11 pairs for the six unknowns a channel of the per-state map.

The ``model`` bench's block runs were left as they were, each already as short as its
parameter allows: the two-tone ``im3`` run reads 1 us after 0.2 us of settling, the
shortest record that parts tones 1 MHz apart; the integrator loop and ``.noise`` are
small-signal runs of a few seconds; and the transistor deck holds three held phases of two
windows, one window for the rotation to start and the ten pairs of the free response.
These lengths are argued here, not shown by shorter runs.

The first commands on a fresh clone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make test`` and ``make sampler`` were each run as the first command in a fresh clone of
commit 892eb0e, with a bare environment: ``env -i`` with only PATH, HOME set to a folder
that does not exist, PDK_ROOT and FLOW_HOME, and PYTHON_EXE as well for ``make sampler``.
``make test`` made ``build/venv`` from ``requirements.txt`` and passed 310 tests, with
the two listed misses. ``make sampler`` made the environment, compiled the phase generator,
drew and extracted the core and printed the ``sampler`` rows at tt, all met.

CPU of the whole run
~~~~~~~~~~~~~~~~~~~~

CPU of every bench, read from the process list every 2 s during two ``.ci/run`` in clean
clones pinned to two cores (``taskset -c 0,1 bash .ci/run``) on this 8-core machine:
commit 43a0037 before, with up to six other simulations on the other cores, and commit
382b027 after, with none. A corner's figure
is the sum of its ngspice, Icarus and post processes; ``imagetrim`` holds three seeds, with
two steps each at slow and fast and one at tt. Runs of a few seconds are read to within
the 2 s of the poll.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before: tt, slow, fast (s)
     - After: tt, slow, fast (s)
   * - ``sampler``
     - 481, 500, 446
     - 254, 271, 243
   * - ``imagetrim``
     - 268, 494, 443
     - 217, 537, 455
   * - ``model``
     - 155, 171, 149
     - 109, 115, 121
   * - ``alias``
     - 43, 45, 43
     - 33, 33, 30
   * - the block benches, ``coreslice``, ``logic`` and ``flow``, all corners
     - 163
     - 170
   * - planted faults
     - 48
     - 45
   * - all benches
     - 3450
     - 2633

``imagetrim``, which did not change, reads 10 % lower and higher from one run to the other,
which is the spread of such a reading. The whole ``.ci/run`` took 2068 s (34.5 minutes)
before and 1573 s (26.2 minutes) after, of which ``signoff run signoff/putsinc.toml`` took
1756 and 1351 s for its rows and 34 and 35 s for the planted faults, and ``make test``
about 3.5 minutes. On all 8 cores a clean clone of 382b027 took 586 s (9.8 minutes) and used
2889 s of CPU (user plus system, read by ``time``).

The review of the drawn core had timed the same clean clone of 43a0037 pinned to two cores
at 110 minutes on its machine, three times as long as here. By estimate, not by a run, the
after-run would take about 80 minutes on such a machine, within the 100 that CI keeps to.
Crossings
---------

The specified ranges were crossed with ``benches/crossings.toml``, which includes
``signoff/putsinc.toml`` and adds six corners outside CI. ``ss_cold`` is ss at 1.08 V and
-40 C with typical passives. ``ff_hot_low`` is ff at 1.08 V and 85 C with bcs resistors,
capacitors and HBTs. ``ss_bcs_low`` and ``ss_bcs_high`` are ss at -40 C with bcs resistors
and capacitors, at 1.08 and 1.32 V. ``ff_wcs_low`` and ``ff_wcs_high`` are ff at 85 C with
wcs resistors and capacitors, at 1.08 and 1.32 V. Each bench ran once at each crossing with
``signoff sim benches/crossings.toml BENCH --corner NAME``, on the schematic netlists, and
``make crossings`` repeats the set. ``im3`` and ``gm_loop`` hold ``gm``, ``phdrv`` and
``trimslice`` hold ``phdrv`` and ``core``, and ``rotswitch`` holds ``rotdrv`` and ``core``.
``integrator_loop`` and ``cmfb_loop`` hold ``bias``, ``gm``, ``opamp`` and ``cmfb``, so they
cover the bias block, and ``alias`` holds every block. ``dr_db`` of ``noise`` ran at 85 C at
every crossing, as its row asks.

Every row was met at every crossing. With the faster opamp only ``integrator_loop`` was
run again at these crossings, and at ``ss_high_cold`` (ss, 1.32 V, -40 C, typical
passives) and ``ff_low_hot`` (ff, 1.08 V, 85 C, typical passives) of the start-up set: it
reads 61.1 to 70.3 degrees at the six crossings below, 60.6 degrees at 264 MHz at
``ss_high_cold`` and 68.1 degrees at ``ff_low_hot``. The loop is slowest at ``ff_hot_low``
(158 MHz). The ``alias`` and ``noise`` figures below, which hold the opamp, are those of
the first opamp and were not run again. The table gives, for each bench and crossing, the
figure nearest its limit. For ``trimslice`` it gives the dump path, because the trim ends
read -4.145 % and +3.627 % at every crossing. The other rows read 39.6 to 53.4 ps for
``overlap_min_ps``, 38.0 to 53.1 ps for ``edge_ps`` and 1.00 for ``rppd_noise_ratio``. The
smallest margin is the dump path at ``ss_bcs_high``, 10.10 kohm against at least 10 kohm,
while it reads 15.60 kohm at ``ss_bcs_low``. No crossing here runs tt or ff at 1.32 V and
-40 C. ``gm_loop`` and ``integrator_loop`` have their least phase margin at ``ss_bcs_high``
(59.6 and 60.8 degrees with the first opamp), and ``im3`` is worst at ``ff_wcs_low``
(-50.7 dBc). Each of these
figures is worse than at any of the three CI corners (the README's Results). One
``signoff sim`` of a block bench took 2.6 to 65 s of CPU with three runs beside each other,
and one of ``alias`` took 247 to 305 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Value
     - Limit
     - Met
   * - ``im3``
     - ss_cold
     - ``im3_dbc`` (dBc)
     - -54.7
     - at most -45
     - yes
   * - ``im3``
     - ff_hot_low
     - ``im3_dbc`` (dBc)
     - -51.3
     - at most -45
     - yes
   * - ``im3``
     - ss_bcs_low
     - ``im3_dbc`` (dBc)
     - -55.2
     - at most -45
     - yes
   * - ``im3``
     - ss_bcs_high
     - ``im3_dbc`` (dBc)
     - -59.5
     - at most -45
     - yes
   * - ``im3``
     - ff_wcs_low
     - ``im3_dbc`` (dBc)
     - -50.7
     - at most -45
     - yes
   * - ``im3``
     - ff_wcs_high
     - ``im3_dbc`` (dBc)
     - -54.5
     - at most -45
     - yes
   * - ``gm_loop``
     - ss_cold
     - ``pm_deg`` (deg)
     - 63.5
     - at least 55
     - yes
   * - ``gm_loop``
     - ff_hot_low
     - ``pm_deg`` (deg)
     - 74.3
     - at least 55
     - yes
   * - ``gm_loop``
     - ss_bcs_low
     - ``pm_deg`` (deg)
     - 62.2
     - at least 55
     - yes
   * - ``gm_loop``
     - ss_bcs_high
     - ``pm_deg`` (deg)
     - 59.6
     - at least 55
     - yes
   * - ``gm_loop``
     - ff_wcs_low
     - ``pm_deg`` (deg)
     - 76.8
     - at least 55
     - yes
   * - ``gm_loop``
     - ff_wcs_high
     - ``pm_deg`` (deg)
     - 72.9
     - at least 55
     - yes
   * - ``phdrv``
     - ss_cold
     - ``overlap_max_ps`` (ps)
     - 52.8
     - at most 80
     - yes
   * - ``phdrv``
     - ff_hot_low
     - ``overlap_max_ps`` (ps)
     - 52.8
     - at most 80
     - yes
   * - ``phdrv``
     - ss_bcs_low
     - ``overlap_max_ps`` (ps)
     - 53.5
     - at most 80
     - yes
   * - ``phdrv``
     - ss_bcs_high
     - ``overlap_max_ps`` (ps)
     - 39.6
     - at most 80
     - yes
   * - ``phdrv``
     - ff_wcs_low
     - ``overlap_max_ps`` (ps)
     - 52.6
     - at most 80
     - yes
   * - ``phdrv``
     - ff_wcs_high
     - ``overlap_max_ps`` (ps)
     - 41.0
     - at most 80
     - yes
   * - ``trimslice``
     - ss_cold
     - ``dump_path_kohm`` (kohm)
     - 15.60
     - at least 10
     - yes
   * - ``trimslice``
     - ff_hot_low
     - ``dump_path_kohm`` (kohm)
     - 15.56
     - at least 10
     - yes
   * - ``trimslice``
     - ss_bcs_low
     - ``dump_path_kohm`` (kohm)
     - 15.60
     - at least 10
     - yes
   * - ``trimslice``
     - ss_bcs_high
     - ``dump_path_kohm`` (kohm)
     - 10.10
     - at least 10
     - yes
   * - ``trimslice``
     - ff_wcs_low
     - ``dump_path_kohm`` (kohm)
     - 15.56
     - at least 10
     - yes
   * - ``trimslice``
     - ff_wcs_high
     - ``dump_path_kohm`` (kohm)
     - 13.92
     - at least 10
     - yes
   * - ``integrator_loop``
     - ss_cold
     - ``pm_deg`` (deg)
     - 65.0
     - at least 55
     - yes
   * - ``integrator_loop``
     - ff_hot_low
     - ``pm_deg`` (deg)
     - 64.0
     - at least 55
     - yes
   * - ``integrator_loop``
     - ss_bcs_low
     - ``pm_deg`` (deg)
     - 63.8
     - at least 55
     - yes
   * - ``integrator_loop``
     - ss_bcs_high
     - ``pm_deg`` (deg)
     - 61.1
     - at least 55
     - yes
   * - ``integrator_loop``
     - ff_wcs_low
     - ``pm_deg`` (deg)
     - 70.3
     - at least 55
     - yes
   * - ``integrator_loop``
     - ff_wcs_high
     - ``pm_deg`` (deg)
     - 68.5
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ss_cold
     - ``pm_deg`` (deg)
     - 71.7
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ff_hot_low
     - ``pm_deg`` (deg)
     - 71.1
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ss_bcs_low
     - ``pm_deg`` (deg)
     - 70.9
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ss_bcs_high
     - ``pm_deg`` (deg)
     - 71.0
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ff_wcs_low
     - ``pm_deg`` (deg)
     - 73.6
     - at least 55
     - yes
   * - ``cmfb_loop``
     - ff_wcs_high
     - ``pm_deg`` (deg)
     - 73.8
     - at least 55
     - yes
   * - ``rotswitch``
     - ss_cold
     - ``ron_cr_ns`` (ns)
     - 9.78
     - at most 20
     - yes
   * - ``rotswitch``
     - ff_hot_low
     - ``ron_cr_ns`` (ns)
     - 3.60
     - at most 20
     - yes
   * - ``rotswitch``
     - ss_bcs_low
     - ``ron_cr_ns`` (ns)
     - 8.82
     - at most 20
     - yes
   * - ``rotswitch``
     - ss_bcs_high
     - ``ron_cr_ns`` (ns)
     - 3.51
     - at most 20
     - yes
   * - ``rotswitch``
     - ff_wcs_low
     - ``ron_cr_ns`` (ns)
     - 4.37
     - at most 20
     - yes
   * - ``rotswitch``
     - ff_wcs_high
     - ``ron_cr_ns`` (ns)
     - 3.16
     - at most 20
     - yes
   * - ``noise``
     - ss_cold
     - ``dr_db`` (dB, at 85 C)
     - 73.0
     - at least 66
     - yes
   * - ``noise``
     - ff_hot_low
     - ``dr_db`` (dB, at 85 C)
     - 72.3
     - at least 66
     - yes
   * - ``noise``
     - ss_bcs_low
     - ``dr_db`` (dB, at 85 C)
     - 73.3
     - at least 66
     - yes
   * - ``noise``
     - ss_bcs_high
     - ``dr_db`` (dB, at 85 C)
     - 72.5
     - at least 66
     - yes
   * - ``noise``
     - ff_wcs_low
     - ``dr_db`` (dB, at 85 C)
     - 71.8
     - at least 66
     - yes
   * - ``noise``
     - ff_wcs_high
     - ``dr_db`` (dB, at 85 C)
     - 71.0
     - at least 66
     - yes
   * - ``alias``
     - ss_cold
     - ``suppression_db`` (dB)
     - 37.2
     - at least 30
     - yes
   * - ``alias``
     - ff_hot_low
     - ``suppression_db`` (dB)
     - 37.4
     - at least 30
     - yes
   * - ``alias``
     - ss_bcs_low
     - ``suppression_db`` (dB)
     - 37.2
     - at least 30
     - yes
   * - ``alias``
     - ss_bcs_high
     - ``suppression_db`` (dB)
     - 37.4
     - at least 30
     - yes
   * - ``alias``
     - ff_wcs_low
     - ``suppression_db`` (dB)
     - 37.3
     - at least 30
     - yes
   * - ``alias``
     - ff_wcs_high
     - ``suppression_db`` (dB)
     - 37.4
     - at least 30
     - yes

Speed at the slow-hot crossing
------------------------------

At ss, 1.08 V and 85 C with wcs passives (``slow_hot`` in ``benches/crossings.toml``), a
crossing that no CI corner holds, the ``sampler`` bench on the extracted core of commit
e7fc5a3 read ``lag_q_pct`` 2.80 % against the 2.5 % of ``pins_lag``. That run was made in the
design review of the faster opamp, and its opamp is the one of commit 534c0e3. The loop was
then at 155.8 MHz with 72.5 degrees there (``integrator_loop``), so the margin could be traded
for speed, but the cold corners set the margin, because the pair runs near weak inversion
and its gm at a fixed current falls with temperature.

The crossover does not predict the lag. Because the nulling resistor's zero sits near the
crossover, a larger Rz moves the crossover up with no change in the loop gain below it. The
lag is the summing node's voltage while the Q window's current still flows at the boundary,
so it follows the impedance of the summing node with the loop closed. The ``opamp_speed``
bench of ``signoff/opamp.toml`` gives that impedance at 50 MHz (``zsum_50mhz_ohm``) for one
opamp with kit CF, the drawn core's summing-node and output loads and the next stage. Over
four opamps the ``sampler`` bench at ``slow_hot`` read 0.039 to 0.041 % of lag per ohm:

.. list-table::
   :header-rows: 1

   * - Opamp
     - ``zsum_50mhz_ohm`` at slow_hot
     - ``lag_q_pct`` at slow_hot
   * - commit 534c0e3
     - 71.2
     - 2.80 (design review's run, commit e7fc5a3)
   * - second stage 72/0.13 um
     - 63.1
     - 2.53
   * - and tail 20 units
     - 52.4
     - 2.13
   * - and output sink 25 units (0.8 mA)
     - 47.6
     - 1.95

The row ``integrator_speed`` of ``signoff/opamp.toml`` holds this impedance to 60 ohm at
tt, slow, fast and ``slow_hot``, which is 2.4 % of lag at that rate. Each attempt below is
one change to the opamp of commit 534c0e3, run with ``signoff sim benches/crossings.toml
integrator_loop --corner NAME`` (schematic opamp, extracted core) at four corners and with
``signoff sim signoff/opamp.toml opamp_speed --corner slow_hot --schematic``. The loop
columns give crossover (MHz) and margin (degrees), the lag column the ``sampler`` bench at
``slow_hot`` where it was run.

.. list-table::
   :header-rows: 1

   * - Change
     - slow_hot
     - slow
     - tt
     - fast
     - Z (ohm)
     - lag (%)
   * - none
     - 155.8, 72.5
     - 252, 63.0
     - 196, 66.7
     - 170, 63.6
     - 71.2
     - 2.80
   * - Cc 0.6 pF
     - 172.4, 60.8
     - 259, 54.5
     - 213, 55.0
     - 192, 51.0
     - 60.9
     -
   * - tail 24 units, pair 144 um, sinks 17 units, second stage 1.25 times (0.8 mA)
     - 267, 46.0
     - 396, 27.1
     - 322, 38.1
     - 270, 44.0
     - 43.2
     -
   * - tail 20 units, pair 120 um, sinks 15 units, second stage 1.25 times
     - 225, 59.2
     - 351, 40.6
     - 277, 51.4
     - 230, 54.9
     - 50.4
     -
   * - cascode branches at 100 uA
     - 162.8, 72.6
     - 264, 61.9
     - 204, 66.6
     - 175, 64.0
     - 70.4
     -
   * - second stage 1.25 times
     - 171.4, 74.1
     - 284, 59.4
     - 215, 67.4
     - 182, 66.4
     - 60.7
     -
   * - second stage 1.5 times, Rz 0.9 kohm
     - 128, 74.9
     - 184, 75.9
     - 161, 71.0
     - 152, 65.1
     - 59.7
     -
   * - second stage 72/0.13 um
     - 165.8, 78.0
     - 274, 68.7
     - 210, 72.4
     - 180, 69.1
     - 63.1
     - 2.53
   * - 72/0.13 um, tail 20 units
     - 216, 66.3
     - 347, 51.8
     - 269, 59.5
     - 226, 59.8
     - 52.4
     - 2.13
   * - 72/0.13 um, Cc 0.6 pF
     - 185, 66.4
     - 285, 60.0
     - 231, 60.7
     - 206, 56.6
     - 53.2
     -
   * - 72/0.13 um, tail 20 units, sink 25 units
     - 232, 67.4
     - 374, 50.7
     - 289, 60.2
     - 240, 62.1
     - 47.6
     - 1.95
   * - the same, Rz 4.5 um long (built)
     - 187, 72.0
     - 297, 64.2
     - 236, 66.3
     - 208, 62.8
     - 49.7
     - see below
   * - the same, Cc 0.95 pF, Rz 5 um
     - 198, 76.9
     - 334, 61.6
     - 251, 70.2
     - 208, 70.4
     - 53.6
     -
   * - 72/0.13 um, Cc 0.6 pF, sink 25 units
     - 194, 69.1
     - 303, 61.2
     - 243, 63.2
     - 216, 59.8
     - 48.4
     -
   * - 120/0.18 um at 0.8 mA, tail 20 units, Rz 4 um
     - 168, 66.5
     - 257, 60.8
     - 210, 60.8
     - 190, 56.4
     - 53.9
     -
   * - 72/0.13 um, Cc 0.73 pF, Rz 4.5 um
     - 156, 69.0
     - 229, 68.2
     - 195, 64.4
     - 181, 58.7
     - 58.8
     -
   * - 72/0.13 um, tail 20 units, sink 25 units, Rz 6.5 um
     - 284, 57.1
     - 438, 36.4
     - 347, 49.4
     - 282, 57.0
     - 45.5
     -
   * - 72/0.13 um, tail 20 units, sink 25 units, Cc 0.95 pF
     - 226, 72.7
     - 375, 53.2
     - 283, 65.2
     - 228, 69.0
     - 52.2
     -
   * - 72/0.13 um, Cc 0.6 pF, sink 25 units, Rz 5 um
     - 181, 69.2
     - 274, 64.9
     - 226, 63.8
     - 206, 59.1
     - 49.1
     -
   * - 72/0.13 um, Cc 0.6 pF, Rz 5 um
     - 174, 66.0
     - 260, 62.8
     - 217, 60.8
     - 198, 55.7
     - 54.1
     -
   * - 72/0.13 um, Cc 0.6 pF, sink 30 units (0.96 mA), Rz 4.5 um
     - 173, 71.0
     - 256, 69.1
     - 217, 66.1
     - 202, 60.7
     - 46.7
     -
   * - 72/0.13 um, tail 20 units, sink 25 units, Cc 0.73 pF, Rz 4.5 um
     - 194, 68.2
     - 301, 61.3
     - 243, 62.4
     - 217, 58.6
     - 46.9
     -
   * - the same, Cc 0.67 pF
     - 202, 64.1
     - 306, 58.0
     - 252, 58.3
     - 227, 54.2
     - 43.9
     -
   * - the same, Cc 0.73 pF, Rz 4 um
     - 179, 67.8
     - 267, 64.9
     - 224, 62.6
     - 206, 57.5
     - 47.8
     -
   * - 72/0.13 um, Cc 0.6 pF, sink 25 units, Rz 6 um
     - 211, 68.0
     - 334, 56.3
     - 263, 61.6
     - 227, 59.9
     - 47.6
     -
   * - 120/0.18 um at 0.8 mA, tail 20 units, Rz 3.5 um
     - 155, 65.5
     - 227, 63.9
     - 194, 60.5
     - 181, 55.0
     - 55.1
     -

The built opamp has a tail of 20 units (200 uA), a pair of 120/0.5 um, folding sinks of 15
units, a second stage of 72/0.13 um at 0.8 mA and Rz of 4.5 um (about 1.3 kohm). The 0.13
um second stage gave the margin that the faster first stage needs: at 0.18 um and the same
currents the fast corner kept only 56.4 degrees before drawing. The design therefore rests
on the kit's minimum length for that device, whose model has a third of the 0.18 um
device's gate capacitance per area (Opamp, above). Raising only the tail or lowering only Cc
cost the cold corners their margin, and a faster cascode branch changed little, so the fold
node is not what limits the loop.

Drawn opamp
-----------

``layout/opamp.py`` draws the opamp of the section above, 120.2 by 120.9 um (README,
Layout). ``signoff run signoff/opamp.toml`` finds no DRC error, LVS matches 25 devices and
6 ports (the pair's two dummies are shorted and dropped) and the extraction holds 559.8 fF
of wiring. ``python -m putsinc.wiring build/layout/opamp.spice`` sums 22.3 fF on ``o1``,
45.5 fF on ``out``, 17.2 fF on ``inm``, 17.7 fF on ``inp``, 88.8 fF on ``tail`` and 59.1 fF
on each fold node.

* With the extraction in ``signoff/putsinc.toml`` the ``integrator_loop`` bench failed at
  every corner: "no such device or model name n.xop0.xmpt.nsg13_lv_pmos", because Magic
  names the merged transistors X0, X1 and so on, and the bench reads the tail's Vdsat.
  ``python -m putsinc.fingers`` now takes the schematic as a third argument and gives each
  merged transistor the name of the one schematic device with the same model, nodes,
  width, length and finger count. 23 of the 24 take a name, and the shorted dummy keeps
  Magic's.
* The first ``opamp_speed`` deck held the output at vcmo with the choke servo of
  ``integrator_loop``. At ``slow_hot`` its operating point failed (gmin and source
  stepping failed, and ngspice's transient operating point left the output 154 mV below
  vcmo with no current in the servo). The summing node has no DC path of its own there,
  and the cause was not traced further by a run. A 1 Gohm resistor from the output to the
  summing node, with the current that sets vcmo through it, converged at every corner but
  left the output 19 to 50 mV off vcmo, probably from leakage through the 1 Gohm (a guess
  that no run checked). With 100 Mohm the output sits 1.8 to 11.8 mV off, and the
  impedance at 50 MHz at ``slow_hot`` moved by less than 0.3 %.
* The planted fault ``opamp_slow_miller`` did not apply in the first clean-clone run of
  ``.ci/run`` ("1 out of 1 hunk FAILED"), because a comment on the nulling resistor changed
  after the patch was written. The patch was written again, and ``tests/test_faults.py``
  now checks that every planted patch applies to the tree.
* In two clean clones whose ``.ci/run`` started at the same time, one ``make layout`` failed
  at its first KLayout run with "No such file or directory: '/tmp/SVaricap_code_pre.py'".
  When KLayout starts, the kit's PCell library writes preprocessed modules under fixed
  names in the temporary folder and removes them, so two KLayout runs on one machine can
  remove each other's file. Four pairs of concurrent runs did not repeat it. The Makefile
  now gives KLayout the clone's own ``build/tmp`` as ``TMPDIR``, and ``.ci/run`` sets it
  for every tool.

The drawn opamp costs the integrator loop 1.5 to 2.2 degrees of margin and moves its
crossover up by 2.7 to 3.0 %. The summing node's impedance falls by 1.7 to 2.4 %, which was not
traced to one node. These figures come
from ``signoff sim benches/crossings.toml integrator_loop --corner NAME`` and ``signoff sim
signoff/opamp.toml opamp_speed --corner NAME`` with and without ``--schematic`` (extracted
core in both).

.. list-table::
   :header-rows: 1

   * - Figure
     - Opamp
     - tt
     - slow
     - fast
     - slow_hot
   * - ``integrator_loop`` crossover (MHz), margin (deg)
     - schematic
     - 236, 66.3
     - 297, 64.2
     - 208, 62.8
     - 187, 72.0
   * -
     - extracted
     - 243, 64.4
     - 306, 62.0
     - 214, 61.2
     - 192, 70.1
   * - ``opamp_speed.zsum_50mhz_ohm``
     - schematic
     - 38.4
     - 33.8
     - 41.2
     - 49.7
   * -
     - extracted
     - 37.5
     - 33.0
     - 40.2
     - 48.9

The ``sampler`` bench on the new opamp, with the extracted core in both rows, read these
figures at code 8 without mismatch. The schematic row is ``signoff sim
signoff/putsinc.toml sampler --corner NAME`` before the opamp's layout key was added, and the
extracted row the whole run of ``.ci/run`` on a clean clone of commit bb710aa pinned to two
cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Opamp
     - tt
     - slow
     - fast
   * - ``lag_q_pct``
     - schematic
     - 1.48
     - 1.43
     - 1.42
   * -
     - extracted
     - 1.46
     - 1.41
     - 1.40
   * - ``image_running_db`` (``pins_image``)
     - schematic
     - 56.48
     - 58.65
     - 57.98
   * -
     - extracted
     - 56.38
     - 58.56
     - 57.90
   * - ``gain_db``
     - schematic
     - 14.13
     - 12.67
     - 15.72
   * -
     - extracted
     - 14.13
     - 12.67
     - 15.72
   * - ``startup_ns``
     - schematic
     - 1492
     - 2023
     - 1296
   * -
     - extracted
     - 1496
     - 2036
     - 1291
   * - ``power_mw`` (judged at tt)
     - schematic
     - 6.61
     - 5.45
     - 7.80
   * -
     - extracted
     - 6.61
     - 5.45
     - 7.80

Sampler at the crossings
------------------------

With the drawn opamp and the drawn core, the ``sampler`` bench ran once at the eight
crossings of process (ss, ff), supply (1.08, 1.32 V) and temperature (-40, 85 C) with
typical passives, and at ``slow_hot`` (ss, 1.08 V, 85 C with wcs passives), with ``signoff
sim benches/crossings.toml sampler --corner NAME`` on the netlists of this change
(``make sampler-crossings`` repeats the set). Every crossing meets ``pins_lag``
(2.5 %), ``pins_image`` (50 dB) and the 4 us asked of start-up:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - ``startup_ns``
     - ``lag_q_pct``
     - ``lag_i_pct``
     - ``image_running_db``
     - ``gain_db``
   * - ss_cold
     - ss, 1.08 V, -40 C
     - 1801
     - 1.29
     - 0.05
     - 57.04
     - 14.30
   * - ss_low_hot
     - ss, 1.08 V, 85 C
     - 3831
     - 1.86
     - 0.16
     - 58.30
     - 13.82
   * - ss_high_cold
     - ss, 1.32 V, -40 C
     - 1251
     - 1.16
     - 0.06
     - 54.23
     - 14.37
   * - ss_high_hot
     - ss, 1.32 V, 85 C
     - 1921
     - 1.71
     - 0.10
     - 58.18
     - 13.97
   * - ff_low_cold
     - ff, 1.08 V, -40 C
     - 1161
     - 1.18
     - 0.06
     - 53.92
     - 14.28
   * - ff_low_hot
     - ff, 1.08 V, 85 C
     - 2141
     - 1.69
     - 0.10
     - 57.68
     - 13.80
   * - ff_high_cold
     - ff, 1.32 V, -40 C
     - 927
     - 1.07
     - 0.08
     - 58.17
     - 14.31
   * - ff_high_hot
     - ff, 1.32 V, 85 C
     - 1431
     - 1.57
     - 0.06
     - 58.20
     - 13.92
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs passives
     - 3961
     - 2.03
     - 0.21
     - 60.16
     - 12.20

The lag at ``slow_hot`` fell from 2.80 to 2.03 %. The start-up is slowest there, 3961 ns,
against 3941 ns with the opamp of commit 534c0e3 in the design review's run, so the faster
opamp did not shorten it. The least running image rejection, 53.9 dB at ``ff_low_cold``,
is nearest its 50 dB. The nine runs took 44 to 47 minutes of wall time each, with twelve
ngspice runs at once on 8 cores.

Drawn transconductor
--------------------

Local loop at pins
~~~~~~~~~~~~~~~~~~

An extraction is one flat subcircuit, so ``gm_loop``, which built the transconductor from
``gm_side`` and ``gm_bias`` to break each local loop, could not run on a drawn ``gm``. The
local amplifiers' sense inputs became ports of ``gm`` (``sensep``, ``sensen``) beside the
held nodes (``xp``, ``xn``), ``sampler.spice`` and every deck that holds the whole cell join
them, and ``gm_loop`` opens each loop between those pins of one whole cell, with a second
cell closed beside it to show that the opening does not move the operating point. On the
schematic the new bench read what the old one did, to the printed digit (``signoff sim
signoff/putsinc.toml gm_loop --corner NAME``, old commit c90785e and new commit 59bd540):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - parts of ``gm`` (before): margin (deg), crossover (MHz)
     - 68.03, 528.1
     - 64.74, 542.8
     - 70.42, 523.0
   * - whole ``gm`` opened at pins (after)
     - 68.03, 528.1
     - 64.74, 542.8
     - 70.42, 523.0

Resistors for drawing
~~~~~~~~~~~~~~~~~~~~~

Three changes to ``spice/gm.spice`` came before the drawing, checked on the schematic at
tt with ``im3``, ``gm_loop`` and ``noise`` (the first alone, the second and third
together):

* The input resistor of each side is two series halves of 10.59 um (5.58 kohm in all, as
  the 21.45 um resistor), so that the halves of the two sides interleave. Two parallel units
  of 43.17 um (``m=2``) were tried first and moved ``gm_phase_margin`` at tt from 68.03 to
  67.14 deg; the series halves read 68.10 deg. The kit's rppd model puts half of each
  unit's area and perimeter capacitance on each end, which would put twice the capacitance
  on ``x`` with the long parallel units and half with the halves; no run isolated that
  cause.
* The top resistor is two units of 30.68 um (7.95 kohm each) and the replica resistor five
  of the same unit, so that the replica's 2.5 ratio holds over the units' end resistance and
  the rows stay 31 um tall. The first drawing, with the 61.64 um top resistor and the
  replica in three straight 51.32 um segments, was 173.5 by 170.2 um; this one is 178.3 by
  110.3 um.
* The replica loop's matched PMOS pair (``xmr1``, ``xmr2``, 17/1 um) has four fingers, so
  that its row is 4.25 um tall rather than 17 um.

With all three, the schematic read IM3 -54.96, -54.28 and -55.19 dBc at tt, slow and
fast (-54.95, -54.27 and -55.17 dBc before, in the ``.ci/run`` of commit bb710aa),
``gm_phase_margin`` 68.31, 65.04 and 70.68 deg (68.03, 64.74 and 70.42 before) and a
dynamic range at 85 C of 71.99 and 72.66 dB at tt and slow, as before.

Design failures
~~~~~~~~~~~~~~~

* The first DRC of the drawn transconductor found 11 markers of V1.c1 (Metal1 endcap of
  Via1). Ten stood at the top of source and drain via columns in the common-gate rows: the
  Metal1 around a column ended 0.05 um past its cuts before snapping to the 5 nm grid, and
  0.045 um after it (-4.935 um snapped to -4.94, read from the drawn polygons). The rows
  now draw 0.06 um. This changed 208 Metal1 shapes of the opamp and nothing else in it; the
  opamp passes DRC and LVS with them.
* The eleventh stood at the top gate bar of ``xmr1``/``xmr2``. The bar and the gate line
  were level, but the script compared their heights exactly, read 4.8 against
  4.800000000000001 um (a copy of the script printed both), and drew a drop whose Metal1
  enclosed the via by 0.035 um on three sides. The heights are now compared within 1e-6 um;
  the same copy found no other such case in the transconductor or the opamp.
* After the loop bench took the closed cell's held nodes as ``refxp`` and ``refxn``, two
  tests of its post script failed with "KeyError: 'v(refxp)'", because their synthetic
  operating point still named ``v(xref.xp)``. The tests now write the new names.

Schematic and extracted
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the whole run of ``.ci/run`` on a clean clone of commit a349e75
pinned to two cores (extracted transconductor, with the extracted core and opamp) and from
``signoff sim signoff/putsinc.toml BENCH --corner NAME`` on the same sources with the
transconductor's layout key taken out (schematic transconductor, extracted core and
opamp). ``im3`` and ``gm_loop`` hold the transconductor alone, ``sampler`` and ``noise``
the whole sampler.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transconductor
     - tt
     - slow
     - fast
   * - ``im3_dbc`` (``im3``)
     - schematic
     - -54.96
     - -54.28
     - -55.19
   * -
     - extracted
     - -55.61
     - -55.08
     - -55.69
   * - ``gain_db`` (``sampler``)
     - schematic
     - 14.125
     - 12.673
     - 15.712
   * -
     - extracted
     - 14.127
     - 12.675
     - 15.714
   * - ``gm_phase_margin`` (deg), crossover (MHz)
     - schematic
     - 68.31, 528.4
     - 65.04, 543.1
     - 70.68, 523.4
   * -
     - extracted
     - 65.97, 519.7
     - 62.71, 534.3
     - 68.42, 514.9
   * - ``dr_db`` at 85 C (``noise``)
     - schematic
     - 71.99
     - 72.66
     - 71.31
   * -
     - extracted
     - 72.00
     - 72.67
     - 71.31

Drawing costs the local loops 2.3 to 2.4 degrees of margin and moves their crossover down
by 1.6 %; no run separated the nodes whose capacitance does it. IM3 improves by 0.5 to
0.8 dB, which was not traced either. Gain and dynamic range move by 0.01 dB or less. Side
n's loop reads 0.12 to 0.14 degree more margin than side p's. Side p's held node carries
0.6 fF more wiring, and no run tied the two. The wiring of the extraction (``python -m
putsinc.wiring build/layout/gm.spice NET ...``) is:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``xp``, ``xn`` (held nodes)
     - 15.8, 15.2
   * - ``xsidep_gate``, ``xsiden_gate`` (cascode gates)
     - 11.5, 11.5
   * - ``outp``, ``outn`` (outputs)
     - 15.2, 15.8
   * - ``sensep``, ``sensen`` (sense inputs, joined to ``xp``, ``xn`` in the sampler)
     - 7.4, 7.4
   * - all nets
     - 456.8

The image rejection rows judge three mismatch seeds at each corner, and their figures moved
with each change of the netlist's devices while the figures without mismatch did not. At
tt they read 62.52 to 74.64 dB in the run of commit bb710aa, 59.64 to 66.69 dB with this
change's schematic transconductor (``signoff sim signoff/putsinc.toml imagetrim --corner
tt`` without its layout key) and 61.05 to 71.30 dB with it drawn, while ``pins_image`` read
56.38, 56.37 and 56.39 dB. That fits the draws being dealt anew when resistors are split
and fingers merged; no run followed one draw through. The least figure over the corners is
57.76 dB (fast, seed 2), against 35 dB.

``signoff run signoff/gm.toml`` took 2.6 minutes in that run: 13 s of DRC, 70 s for
``im3`` at three corners and 69 s for the planted fault ``gm_tail_multiplier``, which
draws the layout again. The whole ``.ci/run`` took 82.6 minutes of wall time and 160 CPU
minutes, against 91.0 and 178 for commit bb710aa, each with a second clone's CI beside it
on two other cores; the difference was not traced. The run of commit 477632f, which
changed only documents and file titles after a349e75, took 95.5 minutes and 184 CPU
minutes with a heavier CI beside it for most of its time, and read every figure as the run
of a349e75 did.

Start-up after a slow supply ramp
---------------------------------

Every bench ramps vdd and the 10 uA into ``ibias`` from 0 V in 50 ns, and the ``startup``
row holds for that ramp. A copy of ``benches/startup.sp`` with the ramp time as a
parameter, ``rst_n`` released 60 ns after the ramp's end and 48 windows of the tone, not
kept in the repository, ran once for each ramp at ``slow_hot`` (ss, 1.08 V, 85 C, wcs
passives) on the netlists of commit 4d3770c, with the extracted core, opamp and
transconductor (``signoff sim``, one ngspice run each, 18 and 19 CPU minutes).
``startup_ns`` is counted as in the bench, from 20 ns before the ramp starts:

.. list-table::
   :header-rows: 1

   * - Ramp
     - ``startup_ns``
     - Outputs' mean less vcmo, 0.5 us after the ramp
     - vctl then
   * - 50 ns
     - 3979
     - -264 mV
     - 0.932 V
   * - 1 us
     - 5949
     - -357 mV
     - 0.968 V

The 1 us ramp misses the 5000 ns of the ``startup`` row. In both runs the outputs' common
mode comes up at under 0.1 V/us (with the 1 us ramp from -86 mV at 5.0 us to -16 mV at
6.0 us), with vctl at 0.93 to 1.03 V, within 50 to 150 mV of vdd, for the first 3 us after
the ramp, and with the 1 us ramp it then overshoots by 17 mV at 7.2 us. What holds the common mode that low after the
ramp was not traced by a run. The circuit was not changed: the datasheet names the ramp for
which the start-up figure holds and says that a 1 us ramp misses the row.
