# putsinc

putsinc is a hard IF-sampler macro for a narrowband receiver on IHP SG13G2. It turns a
50 MHz IF into a quadrature low IF at 87.5 kHz by integrative charge-domain subsampling. A
transconductor's differential current is steered in four 5 ns phases into the I+, Q+, I- and
Q- integrators, so that the 32 charge samples of every 160 ns window form a complex sinc FIR
at a 6.25 MHz output rate. A rotating capacitor on each integrator moves one place at every
window boundary and adds a complex one-pole IIR centred at +87.5 kHz, 160 kHz wide. The
technique follows "A Quadrature Charge-Domain Sampler With Embedded FIR and IIR Filtering
Functions" (Karvonen, Riley, Kurtti and Kostamovaara, IEEE Journal of Solid-State Circuits,
February 2006), sections II and III. The key figure is image rejection after production
trim, which a 4-bit trim of the Q window charge sets.

Only 1.2 V sg13_lv devices, rppd, rhigh and cap_cmim are used. The circuit works from 1.08
to 1.32 V and from -40 to 85 C. The 200 MHz phases and the 10 uA bias current come from the
testbench until the phase generator exists.

## Block diagram

```
 ifp,ifn        outp,outn                      sip sqp sin sqn          oip oqp oin oqn
 ───────► [gm] ───────────► [core: steering switches,  ───────► [opamp x4] ──────────► out
           ▲ vctl             trim slices, CF, CR,                  │
           │                  rotation switches]  ◄─────────────────┘ feedback
           │                   ▲ g0..g3, ts, tsb    ▲ rot, rotb
           │                [phdrv]              [rotdrv]
           │                   ▲ ph[3:0], trim[3:0] ▲ rot_in[3:0]
           └──── [cmfb] ◄── mean of the four outputs
 ibias ──► [bias] ──► ib_*, vgnd = vdd/3, vcmo = vdd/2
```

Each block is one subcircuit in its own file under `spice/`. `spice/sampler.spice` only
connects them, and the testbenches include it.

| Block | File | Ports |
|---|---|---|
| gm | spice/gm.spice | ifp ifn outp outn vctl ib vdd vss |
| phdrv | spice/phdrv.spice | ph0..ph3 trim0..trim3 g0..g3 ts0..ts3 tsb0..tsb3 vdd vss |
| core | spice/core.spice (written by spice/make_core.py) | outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0..g3 ts0..ts3 tsb0..tsb3 rot0..rot3 rotb0..rotb3 vdd vss |
| opamp | spice/opamp.spice | inm inp out ib vdd vss |
| cmfb | spice/cmfb.spice | oip oqp oin oqn vcmo vctl ib vdd vss |
| rotdrv | spice/rotdrv.spice | rot_in0..rot_in3 rot0..rot3 rotb0..rotb3 vdd vss |
| bias | spice/bias.spice | ibias ib_gm ib_op0..ib_op3 ib_cmfb vgnd vcmo vdd vss |
| sampler | spice/sampler.spice | ifp ifn ph0..ph3 rot_in0..rot_in3 trim0..trim3 ibias oip oqp oin oqn vdd vss |

Drive ifp and ifn at a common mode of two thirds of the supply, because the transconductor
holds its input node there and its input resistors must carry no DC. The outputs are
sampled at each window boundary (the end of ph3 of the eighth cycle), before the rotation
switches make again.

## Results

Every figure below comes from the schematic with estimated wire loads, from the whole
`signoff run signoff/putsinc.toml` of this commit (its table is `spec/values.csv` under
`build/signoff/putsinc`). No block is drawn yet, so no figure comes from an extracted
layout, and no model exists yet.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| function_typical, function | sampler.gain_db (dB) | 13.44 | 12.18 | 14.96 | 13 to 15 at tt, 11 to 17 |
| sideband | sampler.sideband_db (dB) | 40.6 | 41.2 | 39.5 | at least 30 |
| startup | sampler.startup_ns (ns) | 2981 | 2491 | 4581 | at most 5000 |
| power | sampler.power_mw (mW) | 2.38 | not run | not run | at most 15 at tt |
| pole_centre (own) | sampler.centre_khz (kHz) | 88.7 | 83.5 | 91.4 | 83.2 to 91.9 |
| pole_bandwidth (own) | sampler.bandwidth_khz (kHz) | 155.4 | 156.9 | 154.2 | 152.6 to 168.6 |
| output_swing (own) | sampler.swing_max_v (V) | 0.217 | 0.193 | 0.272 | at most 0.36 |
| image_rejection | imagetrim.irr_db (dB), 3 seeds | 65.2 to 77.6 | 61.4 to 64.5 | 63.3 to 79.8 | at least 35, stretch 45 |
| image_rejection_pretrim | imagetrim.irr_pretrim_db (dB), 3 seeds | 65.2 to 77.6 | 66.5 to 85.6 | 64.1 to 80.5 | printed |
| alias_suppression | alias.suppression_db (dB) | 37.4 | 37.2 | 37.4 | at least 30 |
| im3 | im3.im3_dbc (dBc) | -56.5 | -55.9 | -56.7 | at most -45 |
| dynamic_range | noise.dr_db (dB), at 85 C | 71.9 | 72.5 | not run | at least 66 |
| integrator_phase_margin | integrator_loop.pm_deg | 69.0 | 63.5 | 65.8 | at least 55 |
| cmfb_phase_margin | cmfb_loop.pm_deg | 75.0 | 73.0 | 70.4 | at least 55 |
| gm_phase_margin | gm_loop.pm_deg | 67.4 | 64.2 | 69.7 | at least 55 |
| overlap_min, overlap_max (own) | phdrv.overlap_min_ps (ps) | 45.7 | 52.2 | 41.1 | 20 to 80 |
| gate_edge (own) | phdrv.edge_ps (ps) | 44.6 | 53.7 | 37.6 | at most 100 |
| rotation_switch (own) | rotswitch.ron_cr_ns (ns) | 4.07 | 10.73 | 2.60 | at most 20 |
| trim_low_end, trim_high_end (own) | trimslice.q_gain_code0_pct, code15 (%) | -4.15, +3.63 | -4.15, +3.63 | -4.15, +3.63 | -4.5 to -3.5, +3 to +4 |
| dump_path (own) | trimslice.dump_path_kohm (kohm) | 12.3 | 15.6 | 13.9 | at least 10 |
| rppd_noise (own) | noise.rppd_noise_ratio | 1.00 | 1.00 | 1.00 | 0.9 to 1.1 |

The `image_rejection` rows are the held measurement that the specification defines. A test
with a planted Q-phase error (`make qphase`, design notes) shows that the running sampler
carries about 1.5 % of Q gain error that the held window charges do not show, so its running
image rejection at tt was 32 to 43 dB in those runs, and the mirror of the wanted tone stays
near 40 dB. That test is a listed miss in `signoff/pending`.

The model and logic rows have no bench yet. `model_gain` and the logic rows stand in
`signoff/pending`, and the stretch row `model_sndr` is printed as not measured.

## Q-gain trim

Every Q steering switch has slices of 1, 2, 4 and 8 LSB (one LSB is 0.5 % of its current),
and each slice goes to the Q integrator when its trim bit is high and to the dump node at
`vgnd` when it is low. Every I switch carries the same slices wired to code 8, so code 8
matches I, code 0 is -4 % and code 15 is +3.5 %. Because the trim acts on the window charge
before the IIR, the imbalance of the window charges measured with rotation held gives the
image rejection of the running sampler.

The `imagetrim` bench measures the window charges of a 50 MHz tone at input phases of 0, 90,
180 and 270 degrees, at 27 C and 1.2 V with code 8, and takes half the difference of each
pair of opposite phases, so that a charge that does not follow the tone (an opamp offset
through the dump path) is not read as a gain error. It picks the code from the gain ratio
and holds it at the corner's own supply and temperature. `irr_pretrim_db` is the reading at
27 C and 1.2 V with code 8 on the same die. A production trim procedure must run with
rotation on, because a tester has no `.ic` and held integrators drift into clipping, and
recover the window charges from the settled I and Q through the known pole. That procedure
is not built yet.

## Use

`signoff` is a tool that the project needs, and it must be on the PATH. It judges every
figure against the specification's limits. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`,
which CI prints.

Run the whole sampler at the typical corner and print its figures:

    make sampler

Run the tests of the reference response, the models and every measurement:

    make test

Other targets: `make bench BENCH=im3 CORNER=slow` runs one bench at one corner, `make signoff`
runs the whole sign-off (about half an hour on 8 cores), and `make tables` rewrites the gm/ID
tables. Python 3 with numpy and pytest (from PyPI, listed in `requirements.txt`), ngspice
with the kit's OSDI models, and the IHP SG13G2 kit under `PDK_ROOT` are needed.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, `sampler.spice`, and the writer of `core.spice` |
| benches/ | ngspice testbenches, their post scripts and the shared drive files |
| python/putsinc/ | reference response, ring model, gm/ID tables, measurements, trim, noise estimate |
| tests/ | tests of every measurement, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |
