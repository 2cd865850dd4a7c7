putsinc IF sampler
==================

putsinc is a hard IF-sampler macro for a narrowband receiver on IHP SG13G2. You feed it a
differential IF at 50 MHz, a 200 MHz clock and a 10 uA bias current, and it gives you a
quadrature low IF at 87.5 kHz as four single-ended integrator outputs, sampled once every
160 ns window. The sampling is integrative and charge-domain. A transconductor's current is
steered in four 5 ns phases into the I+, Q+, I- and Q- integrators, so the 32 charge
samples of a window form a complex sinc FIR at a 6.25 MHz output rate. A rotating
capacitor on each integrator moves one place at every window boundary and adds a complex
one-pole IIR centred at +87.5 kHz and 160 kHz wide. The technique follows "A Quadrature
Charge-Domain Sampler With Embedded FIR and IIR Filtering Functions" (Karvonen, Riley,
Kurtti and Kostamovaara, IEEE Journal of Solid-State Circuits, February 2006), sections II
and III.

The figure that matters most is image rejection after production trim. A 4-bit trim of the
Q window charge sets it, and the trim procedure below picks the code on a tester.

Block diagram
-------------

.. code-block:: text

    clk, rst_n, rot_en ──► [phasegen] ──► ph[3:0] ─────────┐    rot[3:0] ──┐   sync ──► next stage
                                                           ▼               ▼
     ifp,ifn      outp,outn                           [phdrv]          [rotdrv]
     ───────► [gm] ─────────► [core: steering switches, trim slices, CF, CR,
               ▲ vctl                 rotation switches] ──► [opamp x4] ──► oip oqp oin oqn
               └──────────── [cmfb] ◄── mean of the four outputs
     ibias ──► [bias] ──► block bias currents, vgnd = vdd/3, vcmo = vdd/2
     trim[3:0] ──► [phdrv] (Q slices)

Every analog block is a hand-written SPICE subcircuit under ``spice/``, and
``spice/sampler.spice`` connects them. ``phasegen`` is synthesisable SystemVerilog
(``rtl/phasegen.sv``). The core, which holds every matching-critical device, the
integrator opamp and the transconductor are drawn (``layout/``), and every bench simulates
their extractions. The other blocks are not drawn yet and are simulated as schematics.

Pins
----

The analog macro (``sampler``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function and range
   * - ifp, ifn
     - input
     - Differential IF, common mode two thirds of vdd, up to 100 mV peak differential
       for the IM3 row, from 50 ohm each
   * - ph0 to ph3
     - input
     - One-hot steering phases from ``phasegen``, full-swing CMOS, 5 ns each
   * - rot_in0 to rot_in3
     - input
     - One-hot rotation state from ``phasegen``, full-swing CMOS
   * - trim0 to trim3
     - input
     - Q-gain trim code, static CMOS levels, code 8 is nominal
   * - ibias
     - input
     - 10 uA into the pin
   * - oip, oqp, oin, oqn
     - output
     - Integrator outputs, common mode vdd/2, within vcmo +/- 0.36 V, for a 1 pF load
       each
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The phase generator (``phasegen``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz clock, every output changes on its rising edge
   * - rst_n
     - input
     - Synchronous reset, active low
   * - rot_en
     - input
     - High lets the rotation advance at every window boundary, low holds it
   * - ph[3:0]
     - output
     - One-hot phase ring, ph0 first, 0001 after reset
   * - rot[3:0]
     - output
     - One-hot rotation state in the order I+, Q-, I-, Q+ places, 0001 after reset
   * - sync
     - output
     - High for the first tap of each window, low after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Supply ramp, 0 V to vdd, with the bias current ramped alongside it
     -
     - 50 ns
     -
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock
     -
     - 200 MHz
     -
   * - Bias current into ibias
     -
     - 10 uA
     -
   * - IF input, each tone
     -
     -
     - 100 mV peak differential
   * - Load on each output
     -
     - 1 pF
     -

Operation
---------

After the supply is up, hold ``rst_n`` low for at least two clock edges and release it.
``phasegen`` then starts a window: ``ph`` steps through ph0 to ph3 eight times, and the
32nd tap ends the window. The integrator outputs at the end of ph3 of the eighth cycle are
the window's sample. ``sync`` rises one clock later, for the first tap of the next window,
and the next stage must take its sample within 0.5 ns of the boundary. The rotation
switches make 0.3 ns after it, and the next window's first charge goes into I, so the
running image rejection at the outputs falls from 56.4 dB at the boundary to 51.9 dB at
0.5 ns and 46.8 dB at 1 ns (tt, ``sampler`` figures ``image_running_db_0p5ns`` and
``image_running_db_1ns``), against the 50 dB of ``pins_image``. These figures are computed
from held window charges, so they do not include what the running rotation changes in the
window charges (Production trim).

For the supply ramp of the operating conditions, 0 V to vdd in 50 ns as every bench ramps
it, the outputs settle within 4.0 us of the ramp: 3961 ns at ss, 1.08 V and 85 C with wcs
passives, the slowest of the eight crossings of process, supply and temperature and of that
one (design notes, sampler at the crossings), and 2.1 us or less at the three corners of the
table below. A slower ramp takes longer. With vdd and the bias current ramped from 0 V in
1 us at ss, 1.08 V and 85 C with wcs passives, the outputs' mean stayed within 20 mV of vcmo
only after the 5000 ns of the ``startup`` row, so that ramp misses the row (one run on the
extracted core, opamp and transconductor; design notes, start-up after a slow supply ramp).

The low IF is read as Z = I - jQ, with I = oip - oin and Q = oqp - oqn. A tone at
50 MHz + 87.5 kHz appears at +87.5 kHz on Z, its image at 50 MHz - 87.5 kHz at
-87.5 kHz. A tone at 56.25 MHz + 87.5 kHz aliases onto the wanted channel and is held
down by the window's FIR.

Hold ``rot_en`` low only when you need the capacitors held in place. With the rotation
held the integrators have no pole and drift towards the rails within some tens of windows.

Production trim
---------------

The trim code sets the Q window charge in steps of about 0.5 % (0.565 % a code at 50 MHz,
read at the outputs with rotation running at tt in the run named below) from -4 % at code
0 to +3.5 % at code 15. At code 8 Q's slices match I's in ratio by design, but with
rotation running Q's window charge at code 8 reads above I's: at tt without mismatch the
procedure below reads Q/I 1.0033, +0.05 degrees and 55.37 dB at code 8, picks code 7 and
reads 58.93 dB there, where the held read of ``imagetrim`` gives Q/I 1.0008 and 66.70 dB
at code 8 on the same die (``signoff sim benches/production.toml production --corner tt
--samples 0`` and ``signoff sim signoff/putsinc.toml imagetrim --corner tt --samples 0``
on commit 4d3770c, extracted core, opamp and transconductor). Take the code from this
procedure, with rotation running, and not from code 8 or from a held read. On a tester,
with rotation running:

1. Apply a 50 MHz tone, 100 mV peak differential, at input phase 0 degrees and read I and
   Q at the window boundaries. Repeat at 90 degrees and with each tone inverted.
2. Recover each window's charge through the known pole p = (CF + jCR)/(CF + CR) as
   q = x[n+1] - M x[n], where x is the pair (I, Q) at a boundary and M the rotation
   matrix of p.
3. Half the difference of each inverted pair gives the I and Q window charges at 0 and
   90 degrees, free of offsets. Their ratio gives the Q/I gain error and phase error, and
   so the image rejection.
4. Do this at code 8, at code 0 and at code 15. The two ends give the step per code.
5. Pick the code that brings Q's gain to I's, and measure once more at that code.

``python/putsinc/production.py`` is this procedure, and ``make production`` runs it on the
transistors. The trim corrects gain only, and a Q phase error is left as it is. On the
model it brings Q gain errors of -3 to +3 % to 55 to 60 dB. On the transistors (extracted
core and opamp, read at the outputs with rotation running, ``make production`` on commit
e50004a) it takes a planted Q-phase change of +100 ps at tt from 40.44 to 58.18 dB (code
5) and one of -100 ps from 44.27 to 62.39 dB (code 10), with a step of 0.56 to 0.57 % a
code at the outputs. With the previous opamp (commit e7fc5a3) the first two mismatch seeds
at slow read 55.11 and 62.83 dB at code 8 and ended at 62.88 dB (code 7) and 62.83 dB
(code 8 kept); that run was not repeated with this opamp. With the
first opamp, whose outputs lagged the charge by about 1.3 degrees at the sample, the same
trim stayed near 38 dB. The design notes (production trim) give every figure.

Performance
-----------

The table below holds every row of the specification and every row of the project's own,
with its limit and the figure at each corner. The netlist column says what the bench
simulated: the extracted core, opamp and transconductor with the other blocks as
schematics, a drawn block alone, the real-number model, or the logic. The drawn
transconductor's own row, ``gm_im3`` of ``signoff/gm.toml``, is in the table. The drawn
opamp's own row, ``integrator_speed`` of ``signoff/opamp.toml``, read 37.5, 33.0 and 40.2
ohm at tt, slow and fast and 48.9 ohm at ss, 1.08 V, 85 C with wcs passives in the same
run, against at most 60 ohm. Image rejection rows are judged on three fixed mismatch seeds
at each corner. The ``image_rejection`` rows are the held read of the window charges
across the feedback capacitors (``imagetrim``, rotation held), and the trimmed ones use
the code chosen from that held read. ``pins_image`` and ``sideband`` are computed from
held window charges with the free response's one-window map, and do not include what the
running rotation changes in the window charges (Production trim). Stretch rows are printed
and gate nothing. ``make datasheet`` writes this table from the whole sign-off runs named
in its first line.

.. include:: datasheet_figures.rst

The schematic figures below are those of the first opamp. They come from the whole
``signoff run signoff/putsinc.toml`` of the earlier commit b03cb81, with the core's schematic and its estimated wire loads and with
the phases from bench sources in place of the phase generator. Rows that the later work
added (model, logic, flow) have no schematic figures. Power was judged at tt only, and
the other corners' figures are printed for reference.
The ``sideband_db`` and ``image_running_db`` figures of this table were read with one
offset for the free response, before the map took one offset per rotation state (design
notes, one offset per rotation state), and were not read again.

.. list-table::
   :header-rows: 1
   :widths: 24 28 12 12 12 12

   * - Row
     - Figure
     - tt
     - slow
     - fast
     - Limit
   * - function_typical, function
     - sampler.gain_db (dB)
     - 14.00
     - 12.62
     - 15.58
     - 13 to 15 at tt, 11 to 17
   * - sideband
     - sampler.sideband_db (dB)
     - 41.4
     - 43.4
     - 41.9
     - at least 30
   * - startup
     - sampler.startup_ns (ns)
     - 2821
     - 2396
     - 2341
     - at most 5000
   * - power
     - sampler.power_mw (mW), tt judged
     - 2.38
     - 1.89
     - 2.89
     - at most 15 at tt
   * - pole_centre (own)
     - sampler.centre_khz (kHz)
     - 88.32
     - 88.29
     - 88.06
     - 83.2 to 91.9
   * - pole_bandwidth (own)
     - sampler.bandwidth_khz (kHz)
     - 160.62
     - 160.55
     - 160.71
     - 152.6 to 168.6
   * - output_swing (own)
     - sampler.swing_max_v (V)
     - 0.271
     - 0.235
     - 0.324
     - at most 0.36
   * - none, printed
     - sampler.image_running_db (dB), code 8
     - 44.2
     - 46.3
     - 42.5
     - none
   * - image_rejection
     - imagetrim.irr_db (dB), 3 seeds
     - 64.2 to 71.7
     - 59.8 to 64.7
     - 64.1 to 74.4
     - at least 35, stretch 45
   * - image_rejection_pretrim
     - imagetrim.irr_pretrim_db (dB), 3 seeds
     - 64.2 to 71.7
     - 65.3 to 80.9
     - 64.0 to 72.3
     - printed
   * - alias_suppression
     - alias.suppression_db (dB)
     - 37.3
     - 37.2
     - 37.4
     - at least 30
   * - im3
     - im3.im3_dbc (dBc), no core
     - -55.0
     - -54.3
     - -55.2
     - at most -45
   * - dynamic_range
     - noise.dr_db (dB), at 85 C
     - 72.1
     - 72.8
     - not judged
     - at least 66
   * - integrator_phase_margin
     - integrator_loop.pm_deg, no core
     - 68.8
     - 63.5
     - 65.7
     - at least 55
   * - cmfb_phase_margin
     - cmfb_loop.pm_deg, no core
     - 72.4
     - 72.3
     - 71.5
     - at least 55
   * - gm_phase_margin
     - gm_loop.pm_deg, no core
     - 68.0
     - 64.7
     - 70.4
     - at least 55
   * - overlap_min, overlap_max (own)
     - phdrv.overlap_min_ps, max (ps)
     - 45.7
     - 52.2
     - 41.1
     - 20 to 80
   * - gate_edge (own)
     - phdrv.edge_ps (ps)
     - 44.6
     - 53.7
     - 37.6
     - at most 100
   * - rotation_switch (own)
     - rotswitch.ron_cr_ns (ns)
     - 4.07
     - 10.73
     - 2.60
     - at most 20
   * - trim_low_end, trim_high_end (own)
     - trimslice.q_gain_code0_pct, code15 (%)
     - -4.15, +3.63
     - -4.15, +3.63
     - -4.15, +3.63
     - -4.5 to -3.5, +3 to +4
   * - dump_path (own)
     - trimslice.dump_path_kohm (kohm)
     - 12.3
     - 15.6
     - 13.9
     - at least 10
   * - rppd_noise (own)
     - noise.rppd_noise_ratio
     - 1.00
     - 1.00
     - 1.00
     - 0.9 to 1.1

The model's passband gain follows the transistors within 0.20 dB at tt and fast and
0.26 dB at slow, and its SNDR for a 100 mV peak tone at the low-IF centre is 74 to 76 dB,
against the stretch of 60 dB.

Plots
-----

The plots are drawn by ``make plots`` from the same runs as the table above. The curves
of the first two come from the reference response with CF and CR counted in the extracted
core, and the points from the transistors.

.. figure:: fir_response.png

   The window's FIR response around 50 MHz, with the 56.25 MHz alias and each corner's
   ``alias_suppression``.

.. figure:: iir_response.png

   The IIR response on Z, with the image side at negative frequencies, for the
   capacitors' pole and for the pole fitted on the transistors at each corner.

.. figure:: image_rejection.png

   Image rejection over corners and seeds, held before and after trim (``imagetrim``),
   and the outputs' running figure at code 8 computed from held window charges
   (``pins_image``), from the runs named in the first line of the table above.

.. figure:: core_layout.png

   The drawn core, 750.9 by 340.4 um.

.. figure:: opamp_layout.png

   The drawn integrator opamp, 120.2 by 120.9 um. The bias devices stand on the left, the
   tail, input pair, mirror, cascodes and folding sinks in the middle, and the second
   stage with the Miller capacitor above it and the nulling resistor below it on the right.

.. figure:: gm_layout.png

   The drawn transconductor, 178.3 by 110.3 um. Side p's column on the left and side n's,
   its mirror image, on the right; between them the top resistors, the interleaved input
   resistor halves and the interleaved output sinks; the replica bias and its capacitors
   apart on the right.

Rerunning the figures
---------------------

``make layout`` draws and extracts the core, the opamp and the transconductor, ``signoff
run signoff/putsinc.toml``, ``signoff run signoff/core.toml``, ``signoff run
signoff/opamp.toml`` and ``signoff run signoff/gm.toml`` run every bench at every corner,
``make plots`` draws the plots from those runs and ``make datasheet`` writes the table
above. ``make bench
BENCH=NAME CORNER=slow`` runs one bench at one corner.
