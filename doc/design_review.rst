Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases through it and recomputed its
budgets. A second reading of the plan added four cases on the trim and the noise budget
(rows 11 to 14). The first cut was then run with its own netlists and read as a design,
which added rows 15 to 17. The layout of the core, as drawn, was reviewed by a reader who
saw only the specification and the layout's description with its extracted capacitances,
which added rows 18 to 21. The drawn and extracted core was then run from a clean clone
and read as a design, which added rows 22 to 24. The faster opamp that row 24 asked for changed the plan, and a
reader who saw only the specification and the changed plan reviewed it, which added rows
25 to 32. The landed faster opamp was then run from clean clones and read as a design,
which added rows 33 to 35. Row 36 is the part on the transconductor of a finding made when
the drawing of the remaining blocks was planned. Row 37 came from reading the documents
against runs of the whole sampler. Each row below gives the failing case, its
severity, the fix that the design carries, and the test or run in this project that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. A Q-gain trim built as capacitors beside Q's fixed capacitor is cancelled by
       rotation. With a +1.92 % Q charge error the held bench reads 40.4 dB and picks code
       12, while the running image gets worse.
     - serious
     - The trim acts on the Q window charge. Binary slices of every Q steering switch go to
       the Q integrator or to a dump node at ``vgnd``, and every I switch carries the same
       slices hard-wired to code 8.
     - ``tests/test_ringmodel.py``: ``test_trim_recovers_image_rejection`` (Q errors of
       -2, -1, +1 and +2 %, running image after trim at least 45 dB) and
       ``test_held_and_running_agree``. Bench ``imagetrim`` (``irr_db``). ``make qphase``
       ran the transistor test with a planted Q-phase change of each sign (design notes,
       trim test). The held figures follow the trim, but the running ones follow the
       summing nodes' lag at the sample (row 16). ``make production`` repeated it with the
       production procedure (row 11). With the first opamp the outputs' figures stayed near
       38 dB. With the faster opamp (row 24) the production trim at the outputs ends at
       58.65 and 69.03 dB at tt (design notes, production trim).
   * - 2. The transconductor noise budget cannot be met with DC in the rppd and a sink under
       the held node (66.3 to 67.9 dB against 66 dB), and FIR folding was left out.
     - serious
     - The input common mode equals the held node's level, so the rppd carries no DC. R is
       about 6 kohm and every capacitor is doubled (Cu = 0.8 pF). Folding is counted.
     - Bench ``noise`` (``dr_db``), whose estimate integrates the FIR's whole response.
       ``tests/test_noisebudget.py``. The rppd noise check is printed by the ``noise`` bench
       (``rppd_noise_ratio``).
   * - 3. The rotation-held benches have no usable start. From the operating point the
       opamps rail, and from the supply ramp a held output leaves its range before the
       first measured window.
     - serious
     - Held benches start from ``.ic`` on the summing nodes and outputs, switch the tone on
       at a boundary four windows later, use eight windows, and fail when an output leaves
       vcmo +/- 0.36 V.
     - ``tests/test_heldbench.py``: ``test_large_tone_fails_range_check`` and
       ``test_start_without_ic_fails``. Benches ``imagetrim`` and ``alias``.
   * - 4. The loop benches have no DC operating point, because the feedback is capacitive
       only.
     - serious
     - A bench-only rhigh of at least 100 Mohm from each output to its summing node sets
       the operating point, which the bench prints and checks.
     - Benches ``integrator_loop`` and ``cmfb_loop``. The rerun with 1 Gohm is recorded in
       the design notes.
   * - 5. Minimum-length rotation switches leave a dead band near 0.54 V at the slow
       corner, so CR never moves. The gain rows barely notice.
     - serious
     - Long-channel transmission gates on both plates. The sampler bench fits the IIR pole,
       and two rows hold centre and bandwidth within 5 % of the reference at every corner.
     - Bench ``rotswitch`` (``ron_cr_ns``, row ``rotation_switch``). Rows ``pole_centre``
       and ``pole_bandwidth``. The planted fault ``rotation_pmos_gate`` swaps a gate of the
       transmission gate and must fail ``rotation_switch``.
   * - 6. Identical inverters make the steering switches break before make by 20 to 90 ps,
       because an NMOS with its source at ``vgnd`` conducts only above vgnd + Vth.
     - minor
     - ``phdrv`` delays every falling gate edge for 20 to 80 ps of overlap.
     - Bench ``phdrv`` (rows ``overlap_min``, ``overlap_max``, ``gate_edge``) at the three
       corners, measured at the vgnd + Vth crossing.
   * - 7. Trim capacitors beside every integrator move the pole to 83.9 kHz.
     - minor
     - Resolved by row 1. Nothing but CF and CR sits in the feedback.
     - ``tests/test_netlist.py``: the reference on the capacitors of ``spice/core.spice``
       gives 87.5 kHz and 160.6 kHz within 5 %. Rows ``pole_centre`` and
       ``pole_bandwidth``.
   * - 8. The sample instant was undefined. Rotation moves Z by -0.70 dB and +5 degrees
       within nanoseconds.
     - minor
     - The sample is the value at the window boundary.
     - Bench ``sampler`` prints ``gain_db`` at the boundary and ``gain_db_0p5ns``,
       ``gain_db_1ns`` and ``gain_db_2ns`` after it.
   * - 9. The CPU budget left out the fault runs and had no measured figure.
     - minor
     - One microsecond of the whole sampler was timed first, and every bench has
       ``minutes`` set from its measured time.
     - The CPU table in the design notes.
   * - 10. With bcs passives at 1.08 V the output reaches 0.313 V peak, past the planned
       swing.
     - minor
     - Opamp swing budget vcmo +/- 0.36 V at 1.08 V.
     - Row ``output_swing`` on the sampler bench at every corner. The crossing runs are
       later work and listed as open.
   * - 11. Trim with rotation held lets the integrators drift into clipping on a tester,
       where there is no ``.ic``. Clipped I and Q look balanced and the part keeps code 8.
     - serious
     - The production trim runs with rotation on and recovers the window charges from
       I and Q at the boundaries through the pole of the netlist's capacitors.
     - ``tests/test_production.py``: Q gain errors of -3, -1, +1 and +3 % and a Q skew of
       each sign on the model, short and settled synthetic records, a reversed trim that
       must fail. ``make production`` on the transistors at tt with a planted Q-phase
       change of each sign (design notes, production trim).
   * - 12. Opamp offsets drive charge through the dump path and read as a gain error, so
       the trim creates a real one (34 dB in the worked case).
     - serious
     - Each input phase is measured with the tone inverted as well, and half the
       difference is used.
     - ``tests/test_ringmodel.py``: ``test_offset_cancelled_by_inverted_tone``. Bench
       ``imagetrim`` measures 0, 90, 180 and 270 degrees.
   * - 13. The trim polarity was contradictory, and a reversed trim can still pass the row.
     - serious
     - A high bit sends its slice to Q, and I dumps a fixed 7 LSB, so code 0 is -4 %, code 8
       matches and code 15 is +3.5 %.
     - Bench ``trimslice`` (rows ``trim_low_end`` and ``trim_high_end``).
       ``tests/test_ringmodel.py``: ``test_trim_direction``.
   * - 14. A low-resistance path from a summing node to the dump lets opamp low-frequency
       noise into the integrator unchopped, which limits the dynamic range to about 64 dB.
     - serious
     - The path is at least 10 kohm, and the noise estimate includes the opamp's charge
       through it.
     - Bench ``trimslice`` (row ``dump_path``). Bench ``noise`` and
       ``tests/test_noisebudget.py``: ``test_low_dump_path_dominates``.
   * - 15. The sampler bench's low-IF fit is ill-conditioned. After start-up it saw 10 to
       20 windows, a quarter of one 87.5 kHz cycle, and fitted tone, mirror, offset and a
       free transient. At one condition it read a 40.4 kHz pole and a 29.5 dB mirror, while
       a free response of the same circuit gave a pole of magnitude 0.9225 at 87.8 kHz and
       a 65 dB mirror.
     - serious
     - Running figures come from parts that cannot trade: the one-window map M from a free
       response, and the window charges and the summing nodes' lag from held windows, all
       in one record of the ``sampler`` bench.
     - ``tests/test_samplerbench.py``: synthetic records with mirrors of 30, 45 and 60 dB,
       from a charge imbalance and from M. ``make running``: 100 windows from a settled
       start, read straight from the outputs and through M (design notes, running
       measurement).
   * - 16. The dump path does not explain the running image miss. The free response gave
       a 62 dB mirror with the dump selects as built and 60.5 dB with every dump select
       off.
     - serious
     - The new measurement found the cause, the summing nodes' lag at the boundary sample,
       which the held window charges do not see. The trim test was redone on the new
       measurement and with the production procedure. The faster opamp of row 24 cut the
       lag.
     - ``make qphase``, ``make running`` and ``make production`` (design notes). With the
       first opamp Q read 1.25 degrees later at the outputs than across the feedback
       capacitors, and with the faster one less than 0.06 degree at every code
       (production trim on commit e7fc5a3).
   * - 17. Thin margins. Start-up took 4.58 us at fast against 5 us, and the gain was
       13.44 dB at tt against the 13 dB floor.
     - minor
     - A current-mirror CMFB amplifier with an rppd PI load, and a 5.6 kohm input rppd
       that sets 14 dB at tt.
     - Rows ``startup``, ``function_typical`` and ``cmfb_phase_margin`` at every corner,
       on the schematic and on the extracted core (start-up 2226 to 2501 ns, gain 13.99 dB
       at tt). ``make crossings`` ran the block benches at six crossings of the ranges
       (design notes, crossings).
   * - 18. A rotating capacitor's top plate cannot drop from TopMetal1 to Metal4 between
       two rows at 26 um pitch: the via island leaves 1.365 um to the facing top plate,
       where TM1.b asks for 1.64 um (a 3 x 3 test array failed DRC).
     - serious for a uniform pitch
     - The drawn array already has two 8 um channels, one each side of the CR row, and the
       top plates drop there. The description now says that the channels are extra height.
     - ``signoff run signoff/core.toml``: zero DRC errors on the kit's deck, and an LVS
       match of all 240 transistors and 148 capacitors.
   * - 19. With whole multi-finger devices in place of a unit LSB path, an LSB slice of a
       different finger width from the main part changes its share over corners (0.864 to
       1.089 of typical for 0.615 um main fingers), which a code held from 27 C would
       carry as a 1.4 % gain error at full scale.
     - none as built
     - The main phase and select devices are 37 fingers of 0.15 um, the width of every
       slice finger, so each LSB is one 0.15 um finger pair wherever it sits.
     - Bench ``trimslice``: -4.145 % and +3.627 % at tt, slow, fast and all six crossings
       (design notes, crossings). Bench ``coreslice`` on the extracted core alone.
   * - 20. Merging the extracted fingers draws one width and length error for the whole
       device instead of one a finger, and the junction areas must be summed with their
       perimeters.
     - minor
     - The schematic draws the same devices as one instance each, so the merged netlist
       has the schematic's mismatch structure. Areas and perimeters are both summed, drain
       and source sides kept apart for a finger drawn mirrored.
     - ``tests/test_fingers.py``. LVS matches the merged netlist to the schematic
       (``signoff/core.toml``, check ``pex``).
   * - 21. The phase lines run on Metal2 buses along the stacked switches, and a skew
       between I and Q edges is a phase error that the trim cannot remove (36 ps limits the
       image rejection to 45 dB).
     - minor
     - Every phase line is a full-height 1 um Metal2 bus with two switches on it. The
       switches of ``g0`` sit lowest in the column and those of ``g3`` highest, so the
       lines differ in where along the bus their load sits. A whole bus is about 32 ohm
       (360 um at 88 mohm a square) and 125 fF (extraction), so the difference is a few
       ps at most.
     - Not simulated: the extraction is capacitance only. The ``imagetrim`` rows on the
       extracted core include the lines' capacitance.
   * - 22. The ``sampler`` bench's one-window map is biased on the drawn core. Each
       rotation state leaves its own offset in the free response (+153, -61, -107 and
       +54 uV a window on Q, I, Q and I at tt), which a fit with one offset reads as a
       mirror of M: the map's residual was 43, 32 and 55 uV at tt, slow and fast against
       3.6 uV for the held windows, and ``image_running_db`` read up to 2.6 dB high.
     - serious
     - The free response is fitted with one offset per rotation state, and the bench
       prints the four offsets of each channel.
     - ``tests/test_samplerbench.py``: a four-state offset pattern of that size with map
       mirrors of 45 and 60 dB is read within 0.5 dB, and a fit with one offset misses
       by more. The ``sampler`` record of commit 43a0037 at tt, read with each fit
       (design notes, one offset per rotation state): residual 43.2 and 9.4 uV,
       ``map_sideband_db`` 50.8 and 56.1 dB, ``image_running_db`` 46.2 and 44.3 dB.
   * - 23. CI may not land on a machine with two cores: a clean clone used 200 CPU
       minutes on 8 busy cores, and the same clone pinned to two cores took 110 minutes
       on the machine of the review, against the 120 minutes within which CI must finish.
     - serious
     - The clocked decks of ``sampler``, ``alias`` and ``model`` run with ``xtrtol=7``,
       the truncation tolerance of the analog benches, in place of the 1 that the
       phase generator's XSPICE devices set. ``imagetrim`` kept trtol 1, because its
       held figures moved by up to 0.6 dB at tt with ``xtrtol=7`` and 1.5 dB with 2,
       until the faster opamp of row 24 made it too slow for two cores, and it now
       runs with ``xtrtol=7`` too. Tests run beside the sign-off in ``.ci/run``.
     - Convergence runs at tt before and after, and the CPU of every bench in two clean
       clones pinned to two cores, before and after (design notes, CPU time).
   * - 24. The outputs at the sample carry the summing nodes' state, which follows the
       signal differently on I and Q, so the running image rejection at the outputs
       (about 44 dB) is well below the held figure (53 dB and more after trim), and a
       production trim that reads the outputs stalls near 38 dB. In the review's own run
       a behavioural opamp of 500 MHz in place of ``opamp`` raised ``image_running_db``
       to 53.7 dB at tt.
     - serious
     - A faster integrator loop. Runs with a one-pole opamp in a copy outside the product
       showed that a loop of 100 MHz or more holds the outputs' figure at 53.7 to 55.3 dB,
       and set the limit of the Q lag (design notes, integrator speed). The opamp's second
       stage is short and carries 0.64 mA, and its loop, probed in the drawn core, crosses
       over at 170 to 252 MHz over the corners with 63 degrees or more.
     - Rows ``pins_image`` (``image_running_db`` at least 50 dB) and ``pins_lag`` (lag of
       I and Q at most 2.5 % of the window step) at every corner on the extracted core.
       ``make production`` at the outputs with a planted Q change of each sign: 40.28 to
       58.65 dB (+100 ps, code 5) and 44.28 to 69.03 dB (-100 ps, code 10) at tt;
       ``make production-slow`` on the first two mismatch seeds at slow: 62.88 and
       62.83 dB after trim (design notes, production trim).
   * - 25. The tail of the opamp keeps less than 0.1 V over its Vdsat at slow: with the
       pair's gate at 0.40 V and ss, -40 C the pair needs a Vsg of 0.515 V, which leaves
       the tail 0.165 V against a Vdsat of 0.102 V (0.063 V of margin).
     - serious
     - None needed in the built design. ``vgnd`` is vdd/3, 0.36 V at slow, and not 0.40 V,
       and the bias diode runs at 0.42 uA/um so that the tail's Vdsat is low. The reviewer
       computed 0.105 V for that case.
     - ``integrator_loop`` prints ``tail_margin_v``: 0.107 V at slow, 0.229 V at tt (run of
       the built opamp, design notes, integrator speed).
   * - 26. The 96/0.18 um output device at 0.64 mA has a Vdsat of 0.18 V at slow and
       0.22 V at ff, 85 C, 1.08 V, so at vcmo + 0.36 V it sits at the edge of saturation
       and the loop gain falls by 6 to 9 dB there.
     - minor
     - None. The outputs swing less than that in operation (row ``output_swing``, at most
       0.36 V by design, and the ``swing_max_v`` figures of the run in the README).
     - Row ``output_swing``. The loop's gain at the ends of the swing was not run.
   * - 27. A nulling resistor that puts its zero below the crossover makes the crossover
       follow the load. In the reviewer's own sizing of the plan the margin fell from 60.0
       to 54.4 degrees at slow when the next stage's 1 pF was taken off, and to 47.0
       degrees with that and the ss, 1.32 V, -40 C crossing together.
     - serious
     - Not seen on the built opamp. With 0.5 pF on each output in place of the next
       stage's 1 pF, the loaded loop at slow read 63.3 degrees at 272 MHz on the idle
       integrator against 63.0 degrees at 252 MHz with it (one run each outside CI).
     - ``integrator_loop`` at every corner, and at the crossings (design notes,
       crossings).
   * - 28. The ``integrator_loop`` bench holds only phase 0, so it never probes an idle I
       integrator or a Q integrator with the transconductor on it, and only one load.
     - serious
     - The same bench held in phase 1 was run once at slow: the idle I integrator read
       62.9 degrees at 253 MHz and the loaded Q integrator 66.8 degrees, the same as the
       idle Q (63.0) and loaded I (66.8) of phase 0 within 0.1 degree. The bench keeps
       phase 0, whose idle and loaded integrators cover both cases.
     - The phase-1 and 0.5 pF runs above (design notes, integrator speed).
   * - 29. An ideal current source behind a choke is not DC-only: the choke carries the
       source's current at every frequency, which moves the margin by 1 to 39 degrees
       for 0.1 to 10 mS.
     - serious
     - The plan's words were unclear, and the bench does what the fix asks. The choke is
       in the sensing path: a VCVS drives the choke into 1 ohm, whose voltage sets the
       current source, so the servo's gain falls by 6e9 at 1 Hz.
     - The bench run again at slow with a 1e10 H choke: every margin and crossover the
       same to the printed digit.
   * - 30. A ``pins_lag`` limit of 2 % sits on what the opamp gives: the reviewer's
       transient of its own sizing read 1.98 to 2.08 % at the three corners, while a 2 %
       lag on Q alone costs only 62 dB of image rejection.
     - serious
     - The limit follows from the part of the image that the lag may add to the rest
       (design notes, integrator speed): 2.5 % on each channel.
     - Row ``pins_lag`` at every corner.
   * - 31. The noise estimate leaves out the opamps' wideband noise sampled at the
       outputs, about 2kT gamma F / (beta Cc) a sample. By hand this costs the dynamic
       range about 2 dB (69.6 dB at tt, about 68.8 dB at 85 C, against at least 66).
     - minor
     - None in this change. The estimate above is the reviewer's, by hand, and was not
       run.
     - Row ``dynamic_range`` holds the ``.noise`` estimate without this term.
   * - 32. The opamp power leaves out the bias branches and the output sink's mirror
       error: 1.30 mW each in the reviewer's sizing, over the plan's 1.2 mW.
     - minor
     - The built opamp's sink is sized for the higher Vds of the output (40 copies of its
       diode for 0.64 mA).
     - Row ``power``: 5.64 mW for the whole sampler at tt, about 1.15 mW an opamp
       (``sampler`` at tt).
   * - 33. A clone in a folder whose path has capitals fails ``.ci/run``. ``imagetrim``
       writes the phase generator's image into its deck as an absolute path, ngspice
       lowercases the deck, and d_cosim cannot open the image. One sample failed with
       "Unable to open input file", and another's ngspice waited at 1 % CPU. ``model`` and
       the production trim build their decks the same way.
     - serious
     - The command benches name the image ``./phasegen.vvp``, a link in their run folder,
       as signoff does for plain decks. A name with capitals or an image that does not open
       stops the run before ngspice starts, and ngspice is killed at the first line in which
       d_cosim reports that it cannot load its image.
     - ``tests/test_cosim.py`` runs 300 ns of the phase generator through d_cosim from a
       folder with capitals and plants both load failures. ``imagetrim`` at tt passed from
       a clone under a folder with capitals (three samples, 64.15 to 98.80 dB), and
       ``.ci/run`` ran once from such a folder (README, CI).
   * - 34. The Q lag misses ``pins_lag`` at ss, 1.08 V and 85 C with wcs passives: the
       ``sampler`` bench on the extracted core read ``lag_q_pct`` 2.80 % against 2.5 %,
       with 64.5 dB of running image rejection. CI's slow corner is cold (1.95 %).
     - serious
     - The opamp is faster at that crossing within the power row: a tail of 20 units, a
       second stage of 72/0.13 um at 0.8 mA and Rz 1.3 kohm (design notes, speed at the
       slow-hot crossing).
     - The ``sampler`` bench at ``slow_hot`` and at the eight crossings of process, supply
       and temperature with the drawn opamp, outside CI (design notes, sampler at the
       crossings): ``lag_q_pct`` 2.03 % at ``slow_hot`` and 1.07 to 1.86 % at the eight
       crossings, ``image_running_db`` 53.9 dB or more, start-up 3961 ns or less.
   * - 35. Drawing the opamp adds capacitance to ``o1``, whose pole with the nulling
       resistor limits the loop, and a phase-margin row with ideal capacitors cannot see
       the lag.
     - serious
     - The loop was made faster before the opamp was drawn, with the margin kept at every
       corner. The opamp's own row is the summing node's impedance at 50 MHz in one
       integrator with kit CF and the drawn core's loads, which the lag follows at 0.039 to
       0.041 % per ohm.
     - Row ``integrator_speed`` of ``signoff/opamp.toml`` on the extracted opamp at tt,
       slow, fast and ``slow_hot`` (48.9 ohm at most, against 60), with the planted fault
       ``opamp_slow_miller``. The drawn opamp adds 22.3 fF to ``o1`` and lowers the
       integrator loop's margin by 1.5 to 2.2 degrees (design notes, drawn opamp).
   * - 36. An extraction is one flat subcircuit. ``gm_loop`` built the transconductor from
       ``gm_side`` and ``gm_bias`` to open its local loops, so once ``gm`` is drawn the
       bench either errors or, with ``spice/gm.spice`` included, simulates the schematic
       sides while ``gm_phase_margin`` still passes.
     - serious
     - The local amplifiers' sense inputs are ports of ``gm`` (``sensep``, ``sensen``,
       beside the held nodes ``xp``, ``xn``), joined in ``sampler.spice``, and
       ``gm_loop`` opens each loop between those pins of the whole cell. A test fails any
       bench deck that instantiates a subcircuit defined inside a drawn cell's file.
     - ``tests/test_drawn.py``, with the planted deck ``tests/cases/deck_inner_subckt.sp``
       (the same check finds the three part instances of the former ``gm_loop`` deck). On
       the schematic the opened cell reads the margin and crossover of the former bench
       exactly (68.03 deg at 528.1 MHz at tt, 64.74 at 542.8 at slow, 70.42 at 523.0 at
       fast). ``gm_loop`` on the extracted transconductor in the ``.ci/run`` of commit
       a349e75: 65.97 deg at 519.7 MHz at tt, 62.71 at 534.3 at slow and 68.42 at 514.9 at
       fast (design notes, drawn transconductor).
   * - 37. ``cmfb_loop`` has plain switches for the core, so omits trim slices' current
       into ``vgnd``, which lowers the sampler's margin.
     - minor
     - The column says so.
     - Sampler with extracted core, opamp and gm, opened at ``vctl`` (4d3770c): 58.1 deg at
       fast.
