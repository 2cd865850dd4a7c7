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
to 1.32 V and from -40 to 85 C. A SystemVerilog phase generator makes the four phases and
the rotation state from the bench's 200 MHz clock, and the 10 uA bias current comes from
the bench. `doc/datasheet.rst` is the user guide, with pins, operating conditions, the
trim procedure and every figure.

## Block diagram

```
 clk, rst_n, rot_en ──► [phasegen] ──► ph[3:0], rot[3:0] to the pins below, sync to the next stage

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
connects them, and the testbenches include it. `core`, `opamp` and `gm` are drawn
(Layout, below), and every bench simulates their extracted netlists. The other blocks are
simulated from their schematics. The transconductor's held nodes `xp`, `xn` and its local
amplifiers' sense inputs `sensep`, `sensen` are ports of `gm`, which `sampler.spice` joins
(`xp` to `sensep`, `xn` to `sensen`), so that the loop bench opens each local loop at pins
of the whole drawn cell.

| Block | File | Drawn | Ports |
|---|---|---|---|
| gm | spice/gm.spice | layout/gm.py | ifp ifn outp outn vctl ib xp xn sensep sensen vdd vss |
| phdrv | spice/phdrv.spice | no | ph0..ph3 trim0..trim3 g0..g3 ts0..ts3 tsb0..tsb3 vdd vss |
| core | spice/core.spice (written by spice/make_core.py) | layout/core.py | outp outn vgnd sip sqp sin sqn oip oqp oin oqn g0..g3 ts0..ts3 tsb0..tsb3 rot0..rot3 rotb0..rotb3 vdd vss |
| opamp | spice/opamp.spice | layout/opamp.py | inm inp out ib vdd vss |
| cmfb | spice/cmfb.spice | no | oip oqp oin oqn vcmo vctl ib vdd vss |
| rotdrv | spice/rotdrv.spice | no | rot_in0..rot_in3 rot0..rot3 rotb0..rotb3 vdd vss |
| bias | spice/bias.spice | no | ibias ib_gm ib_op0..ib_op3 ib_cmfb vgnd vcmo vdd vss |
| sampler | spice/sampler.spice | no, the macro is not assembled | ifp ifn ph0..ph3 rot_in0..rot_in3 trim0..trim3 ibias oip oqp oin oqn vdd vss |

The phase generator `phasegen` (`rtl/phasegen.sv`) runs on the 200 MHz clock. Every
output is a register.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 200 MHz clock, outputs change on its rising edge |
| rst_n | input | 1 | synchronous reset, active low: ph = 0001, rot = 0001, sync = 0 |
| rot_en | input | 1 | high advances the rotation at every window boundary, low holds it |
| ph | output | 4 | one-hot phase ring, one step a clock, to ph0..ph3 |
| rot | output | 4 | one-hot rotation state, I+, Q-, I-, Q+ places in turn, to rot_in0..rot_in3 |
| sync | output | 1 | high during the first tap of each window |

A 5-bit tap counter marks the 32nd tap of a window. At that clock the rotation advances
when `rot_en` is high, and `sync` rises for the next tap. The benches run `phasegen` in
Icarus through ngspice's d_cosim (`benches/phasegen.inc`), with 100 ps of clock-to-output
delay and 50 ps edges, and every clocked bench uses it.

Drive ifp and ifn at a common mode of two thirds of the supply, because the transconductor
holds its input node there and its input resistors must carry no DC. The outputs are
sampled at each window boundary (the end of ph3 of the eighth cycle), before the rotation
switches make again.

## Results

![Image rejection over corners and seeds](doc/image_rejection.png)

`doc/datasheet.rst` holds every row at every corner, for the extracted blocks, the schematic
and the model, with the run that made each figure. The table below gives the worst figure
of each row over tt, slow and fast (and over the seeds where the row has samples). It comes
from the whole run of `.ci/run` on a clean clone of commit a349e75 pinned to two cores, with
`core`, `opamp` and `gm` simulated from their extracted layouts (capacitance only), the other
blocks from their schematics and the phase generator in Icarus through d_cosim. `make
plots` drew the picture above from the same run.

| Row | Limit | Worst figure | Netlist |
|---|---|---|---|
| function_typical | 13 to 15 dB | 14.13 dB at tt | extracted core, opamp and gm, other blocks schematic |
| function | 11 to 17 dB | 12.68 to 15.71 dB | extracted core, opamp and gm, other blocks schematic |
| sideband | at least 30 dB | 58.45 dB | extracted core, opamp and gm, other blocks schematic |
| startup | at most 5000 ns | 2052 ns, supply ramped from 0 V in 50 ns | extracted core, opamp and gm, other blocks schematic |
| power | at most 15 mW | 6.61 mW at tt | extracted core, opamp and gm, other blocks schematic |
| image_rejection | at least 35 dB | 57.76 dB (fast, seed 2) | extracted core, opamp and gm, other blocks schematic |
| image_rejection_stretch | at least 45 dB, stretch | 57.76 dB (fast, seed 2) | extracted core, opamp and gm, other blocks schematic |
| image_rejection_pretrim | printed | 59.19 to 74.66 dB | extracted core, opamp and gm, other blocks schematic |
| pins_image (own) | at least 50 dB | 56.39 dB, code 8, no mismatch | extracted core, opamp and gm, other blocks schematic |
| pins_lag (own) | at most 2.5 % | 1.46 % (Q at tt) | extracted core, opamp and gm, other blocks schematic |
| alias_suppression | at least 30 dB | 37.60 dB | extracted core, opamp and gm, other blocks schematic |
| im3 | at most -45 dBc | -55.08 dBc | extracted gm alone |
| dynamic_range | at least 66 dB | 72.00 dB at 85 C | extracted core, opamp and gm, other blocks schematic |
| integrator_phase_margin | at least 55 deg | 61.24 deg | extracted core, opamp and gm, other blocks schematic |
| cmfb_phase_margin | at least 55 deg | 71.88 deg | extracted opamp and gm, other blocks schematic; no core, so the trim slices' current into vgnd, which lowers the margin in the sampler, is not in the loop |
| gm_phase_margin | at least 55 deg | 62.71 deg | extracted gm alone |
| integrator_speed (own, `signoff/opamp.toml`) | at most 60 ohm | 48.88 ohm at slow_hot | extracted opamp alone |
| gm_im3 (own, `signoff/gm.toml`) | at most -45 dBc | -55.08 dBc | extracted gm alone |
| model_gain | at most 0.5 dB | 0.247 dB (slow) | model, parameters from block runs |
| model_sndr | at least 60 dB, stretch | 74.87 dB | model, parameters from block runs |
| logic_bench | at most 0 | 0 | logic in Icarus |
| logic_reset | at most 0 | 0 | logic in Icarus |
| logic_slack_slow | at least 0 ns | 0.182 ns | routed logic, OpenROAD |
| logic_slack_fast | at least 0 ns | 0.114 ns | routed logic, OpenROAD |
| logic_route | at most 0 | 0 | routed logic, OpenROAD |

The `image_rejection` rows are the held measurement that the specification defines: the
window charges across the feedback capacitors, read with rotation held, with the code chosen
from that held read. The outputs that a next stage samples also carry what the summing nodes
still owe at the window boundary. The integrator loop crosses over at 214 to 306 MHz
(`integrator_loop`, probed inside the drawn core, with the drawn opamp), so that part is
1.40 to 1.46 % of the window step on Q and 0.1 % or less on I (`pins_lag`), and the running
image rejection at the outputs at code 8 is 56.39, 58.55 and 57.91 dB at tt, slow and fast
(`pins_image`), against 44.1 to 44.6 dB with the first opamp. `pins_image` and `sideband`
are computed from held window charges with the free response's one-window map (Running
measurement), so they do not include what the running rotation changes in the window charges
(Q-gain trim). Sample within 0.5 ns of the boundary: 1 ns after it the figure is 46.8 to
49.9 dB (`image_running_db_1ns`). The production trim, read at the outputs with rotation
running (`make production`, extracted core and opamp, commit e50004a), takes a planted
Q-phase change of +100 ps from 40.44 to 58.18 dB (code 5) and one of -100 ps from 44.27 to
62.39 dB (code 10) at tt, and Q-gain trim gives its run on the die without mismatch. With
the previous opamp (commit e7fc5a3) it left the first two mismatch seeds at slow at 62.88 dB
(code 7, from 55.11) and 62.83 dB (code 8 kept), and that run was not repeated (design
notes, production trim).

The benches `im3` and `gm_loop` hold the drawn transconductor alone, `gm_loop` with each
local loop opened between the pins `xp` and `sensep` (`xn` and `sensen`) of the whole cell,
and `cmfb_loop` holds the drawn opamp and transconductor with eight plain switches in place
of the core. In the sampler the unselected trim slices of every steering switch carry
current into `vgnd`, the bias block's divider, so `vgnd` moves with the common-mode current
and carries every integrator with it. That path is part of the CMFB loop in the sampler and
lowers its margin, and `cmfb_loop` leaves it out. The `integrator_loop` bench probes each
drawn opamp inside the drawn core, held in phase 0 and rotation state 0 at code 8, so every
summing node carries its extracted switches, trim slices and wiring and every integrator one
rotating capacitor. `signoff run signoff/core.toml` holds the drawn core alone, `signoff run
signoff/opamp.toml` the drawn opamp alone and `signoff run signoff/gm.toml` the drawn
transconductor alone (Layout, below).

## Layout

![Drawn core](doc/core_layout.png)

`core` holds every matching-critical device of the sampler, and the integrator opamp is
drawn on its own (below). `make layout`
makes its devices with the kit's KLayout PCells (`layout/pcells.py`), draws the steering
switch and the rotation gate (`layout/cells.py`), places and routes the core in gdstk
(`layout/core.py`), and writes `build/layout/core.gds`. The core is 750.9 by 340.4 um. The
capacitor array sits in the middle, the eight steering switches in a column on its left
(the transconductor side) and the 32 rotation gates in a column on its right (the opamp
side). Every port is a vertical Metal2 bus with its label at the top.

Each integrator's 34 CF units fill two full rows of 17, mirrored about the CR row in the
middle, so that every integrator has its centroid at the array's centre. The CR row holds
the three units of each rotating capacitor at places whose centroid is the centre column.
A ring of dummy units with both plates on vss surrounds the array. The summing nodes leave
each row on Metal4 and the outputs on TopMetal2.

Magic's extraction writes every transistor finger as a device of its own, which made the
benches many times slower. `python/putsinc/fingers.py` merges parallel fingers back into
one device with `ng` fingers, and the benches simulate that netlist
(`build/layout/core.spice`), which `signoff/core.toml` holds to the schematic and to
Magic's capacitance. Capacitance only is extracted. `signoff/core.toml` also holds the
DRC, the LVS and the rows `slice_low_end` and `slice_high_end` of the bench `coreslice`,
which drives the core's gates directly. Its run in the `.ci/run` of commit a349e75 ends in `SIGNOFF PASS`:

| Check or row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| drc | violations in the kit's KLayout deck | 0 | | | none |
| lvs | devices and ports matched | 388 and 33 | | | all |
| pex | core.wiring_fF | 7279 | | | at least half of Magic's |
| slice_low_end (own) | coreslice.q_gain_code0_pct (%) | -4.145 | -4.145 | -4.145 | -4.5 to -3.5 |
| slice_high_end (own) | coreslice.q_gain_code15_pct (%) | 3.627 | 3.627 | 3.627 | 3 to 4 |

The planted layout fault `cf_row_to_q` enters the top I+ row of the array as Q+, and LVS
catches it.

### Opamp

![Drawn opamp](doc/opamp_layout.png)

`layout/row_pcells.py` makes one finger of every transistor size, the resistor, the
capacitor and the tie strips with the kit's PCells, and `layout/opamp.py` places and wires
them in gdstk into `build/layout/opamp.gds`, 120.2 by 120.9 um, with the rows, spines and
lanes of `layout/rows.py`. Both read the sizes from the table `DEVICES` at the top of
`layout/opamp.py`, and the placement is computed from it, so a new finger count or width is
an edit of one line there and in `spice/opamp.spice`. The script stops when the two
disagree.

The bias devices stand in a column on the left. The middle column holds, from the top, the
tail, the input pair, the two rows of the PMOS mirror, the NMOS cascodes and the folding
sinks. The input pair is interdigitated in common centroid with a dummy finger at each end,
whose gate, source and drain are on `tail`, in a well of its own tied to `tail`. The folding
sinks, the mirror halves and the cascodes are interdigitated in ABBA order. The second stage
stands in the right column level with the mirror output, so that `o1` runs 3.6 um across
between the two columns, with the nulling resistor below `M7` and the Miller capacitor
above it. Every transistor row has its own substrate or well tie strip.

Each row brings its nets out on Metal2 to vertical Metal3 spines beside its column, and
Metal4 lanes join the spines of nets shared by two columns. The supplies are Metal3 rails
at the top (`vdd`) and the bottom (`vss`), and the ports `inm`, `inp`, `ib` and `out` are
labelled on their spines. The merged extraction names each transistor as in the schematic
(`python -m putsinc.fingers EXTRACTED MERGED SCHEMATIC`), so probes such as
`@n.xop0.xmpt.nsg13_lv_pmos[vdss]` work on it. Every bench of `signoff/putsinc.toml`
simulates this netlist for the four opamps.

`signoff/opamp.toml` holds the DRC, the LVS, the extraction and the row `integrator_speed`
at tt, slow, fast and `slow_hot` (ss, 1.08 V, 85 C, wcs passives). Its bench `opamp_speed`
closes one opamp around kit CF (37 units, 29.6 pF) with the drawn core's summing-node load
(2.61 pF) and output load (0.79 pF and the 1 pF next stage) and reads the summing node's
impedance at 50 MHz, which sets the Q lag at the boundary (design notes, speed at the
slow-hot crossing). The planted fault `opamp_slow_miller` draws the Miller capacitor 32 um
square, and the row catches it at `slow_hot` (68.2 ohm).

Its run in the same `.ci/run` of commit a349e75 ends in `SIGNOFF PASS`:

| Check or row | Figure | tt | slow | fast | slow_hot | Limit |
|---|---|---|---|---|---|---|
| drc | violations in the kit's KLayout deck | 0 | | | | none |
| lvs | devices and ports matched | 25 and 6 | | | | all |
| pex | opamp.wiring_fF | 559.8 | | | | at least half of Magic's |
| integrator_speed (own) | opamp_speed.zsum_50mhz_ohm (ohm) | 37.5 | 33.0 | 40.2 | 48.9 | at most 60 |

The wiring adds 22.3 fF to `o1`, 45.6 fF to `out`, 17.2 fF to `inm` and 17.7 fF to `inp`
(`python -m putsinc.wiring build/layout/opamp.spice o1 out inm inp`). Magic extracts the body
of the rppd resistor as a node of its own with about 1 fF to `vss`, and writes it with a
1e15 ohm resistor to ground (`Rfloat0`).

### Transconductor

![Drawn transconductor](doc/gm_layout.png)

`layout/gm.py` draws the transconductor from the same rows, 178.3 by 110.3 um. Its table
`DEVICES` is `spice/gm.spice` flattened (`XSIDEP_XMCG` is `xsidep`'s `xmcg`), and the script
stops when the two disagree. Side p's column stands on the left and side n's, drawn as its
mirror image, on the right: from the top, the common-gate device in a well of its own tied
to its source `x`, the amplifier's PMOS mirror and its NMOS input pair (both interdigitated in
ABBA order), the tail, the follower with its sink, and the amplifier's compensation
capacitor. Between them, on the block's axis, stand the rows the sides share: the top
resistors (two 8 kohm units a side), the input resistors' halves interleaved p, n, p, n
between a dummy segment at each end, each side's `x` half outermost, and the output sinks
and control sinks of the two sides interleaved. The divider, the replica resistor (five of
the top resistor's units, so that the 2.5 ratio holds over the units' end resistance too),
the replica loop and the bias mirrors stand apart on the right, with the two bias
capacitors beyond them.

Each held node runs from its side's outer input half and inner top unit to its
common-gate device's source; the wiring adds 15.8 fF to `xp` and 15.2 fF to `xn`, 11.5 fF
to each cascode gate, 15.2 fF to `outp` and 15.8 fF to `outn`, and 7.4 fF to each sense
input (`python -m putsinc.wiring build/layout/gm.spice xp xn xsidep_gate xsiden_gate outp
outn sensep sensen`).

`signoff/gm.toml` holds the DRC, the LVS, the extraction and the row `gm_im3`, the `im3`
bench on the extracted transconductor, at tt, slow and fast. The planted fault
`gm_tail_multiplier` takes the multiplier off the local amplifiers' tails in the schematic
and the drawn table alike, and the row catches it, as `im3` does in
`signoff/putsinc.toml`. Its run in the same `.ci/run` of commit a349e75 ends in `SIGNOFF PASS`:

| Check or row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| drc | violations in the kit's KLayout deck | 0 | | | none |
| lvs | devices and ports matched | 49 and 12 | | | all |
| pex | gm.wiring_fF | 456.8 | | | at least half of Magic's |
| gm_im3 (own) | im3.im3_dbc (dBc) | -55.61 | -55.08 | -55.69 | at most -45 |

`tests/test_drawn.py` fails any bench deck (benches/ and the deck writers in
python/putsinc/) that instantiates a subcircuit defined inside a drawn cell's file other
than the cell itself, such as `gm_side`, and holds a planted deck that does
(`tests/cases/deck_inner_subckt.sp`).

## Q-gain trim

Every Q steering switch has slices of 1, 2, 4 and 8 LSB (one LSB is 0.5 % of its current),
and each slice goes to the Q integrator when its trim bit is high and to the dump node at
`vgnd` when it is low. Every I switch carries the same slices wired to code 8, so at code 8
Q's slices match I's in ratio, code 0 is -4 % and code 15 is +3.5 %. With rotation running,
Q's window charge at code 8 reads above I's: at tt without mismatch the production procedure
below reads Q/I 1.0033, +0.05 degrees and 55.37 dB at code 8, then picks code 7 and reads
58.93 dB, where the held `imagetrim` bench reads Q/I 1.0008 and 66.70 dB at code 8 on the
same die (`signoff sim benches/production.toml production --corner tt --samples 0` and
`signoff sim signoff/putsinc.toml imagetrim --corner tt --samples 0` on commit 4d3770c,
extracted core, opamp and transconductor). So the code must come from the procedure with
rotation running, not from a held read. The outputs sampled at a boundary also add the
opamps' lag, which the held measurement does not see (Results).

The `imagetrim` bench measures the window charges of a 50 MHz tone at input phases of 0, 90,
180 and 270 degrees, at 27 C and 1.2 V with code 8, and takes half the difference of each
pair of opposite phases, so that a charge that does not follow the tone (an opamp offset
through the dump path) is not read as a gain error. It picks the code from the gain ratio
and holds it at the corner's own supply and temperature. `irr_pretrim_db` is the reading at
27 C and 1.2 V with code 8 on the same die. A tester has no `.ic`, and held integrators drift into
clipping, so the production trim runs with rotation on. `python/putsinc/production.py`
reads I and Q at the window boundaries for a 50 MHz tone at input phases of 0 and 90
degrees and their inverted tones, recovers each window's charge through the pole of the
netlist's capacitors as q = x[n+1] - M x[n], measures at codes 8, 0 and 15, picks the code
from the measured step and measures again at that code. Its tests run it on the model, and
`make production` runs it once on the transistors at tt with a planted Q-phase change of
each sign (design notes, production trim).

## Running measurement

The `sampler` bench runs one record of 52 windows. From the supply ramp to window 32 the
wanted tone (50.0875 MHz, 100 mV peak) runs with rotation, which gives start-up, power and
the swing seen. From window 32 to 44 the tone is off and rotation runs, and the free
response gives the one-window map M of I and Q by least squares, with one offset for each
of the four rotation states, because each state makes and breaks its own switches. The
bench prints the offsets (`offset_i_state0_uv` and so on). From window 44 rotation is
held and the tone returns at input phases of 0, 90, 180 and 270 degrees, and the second
window at each phase gives the window charges G across the feedback capacitors and the lag
S that the summing nodes still hold at the boundary. The steady outputs at a boundary then
follow from M, G and S, which gives `gain_db`, `sideband_db` and the running image
rejection `image_running_db` (the image tone's window charges are taken equal to the wanted
tone's). The pole rows read the rotation-symmetric part of M. `swing_max_v` is the larger
of the excursion seen after start-up and the steady excursion that M and G predict, because
the tone has not settled by window 32.

`make running` checks this once, outside CI. It runs 100 windows of the wanted tone from a
settled start, reads the tone and its mirror straight from the outputs with the transient's
poles taken from M, and fits the running window charges window by window. At tt it reads
the gain within 0.02 dB of the `sampler` bench's figure, and a mirror 2.2 dB better than the
bench's (design notes, running measurement).

## Use

`signoff` is a tool that the project needs, and it must be on the PATH. It judges every
figure against the specification's limits. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`,
which CI prints.

CI (`.ci/run`) installs what it needs, runs `make test`, draws the core, the opamp and the
transconductor and runs the whole sign-off. On a clean clone of commit a349e75, pinned to
two cores (`taskset -c 0,1 bash .ci/run`), it took 82.6 minutes of wall time and 160 CPU
minutes, while a second clone under a folder with capitals ran the same on two other cores
(82.4 minutes). Commit 477632f changed only documents and file titles after it, and its
own run took 95.5 minutes with a heavier CI beside it for most of that time and read every
figure as a349e75's did. The times below come from the run of commit bb710aa
(91.0 minutes) unless they name another.

Run the whole sampler at the typical corner and print its figures (25 minutes at tt in that
run, 21 to 26 minutes a corner):

    make sampler

Run the tests of the reference response, the models and every measurement (3.5 minutes in
that run, beside the sign-off):

    make test

Both work as the first command in a fresh clone. The first target that needs Python makes
the environment `build/venv` from `requirements.txt` with the machine's own `/usr/bin/python3`
(`make SYSTEM_PYTHON=...` names another), and puts its `bin` first on the PATH of every
command that make runs. `make sampler` and the other bench targets also compile the phase
generator for d_cosim and draw and extract the core, the opamp and the transconductor when
they are missing or older than their sources. `make layout` draws and extracts all three
again on request. On Debian the
environment needs the package python3-venv.

Other targets: `make bench BENCH=im3 CORNER=slow` runs one bench at one corner, `make signoff`
runs the whole sign-off, `make tables` rewrites the gm/ID tables, `make logic` runs the
logic bench and the reset test in Icarus, `make model CORNER=tt` runs the model against the
transistors (8 minutes at tt), and `make flow` takes `phasegen` through the OpenROAD flow
(1.5 minutes). `make plots` redraws the pictures in
`doc/` and `make datasheet RUN="..."` rewrites the datasheet's table of figures, both from
the last whole sign-off runs. These checks run outside CI and are recorded in the design notes:
`make running CORNER=tt` runs the long running record (about 90 CPU minutes on the previous opamp),
`make production` runs the production trim on the transistors with a planted Q-phase change
of each sign (68 CPU minutes and 36 minutes of wall time for both signs on commit e50004a,
three ngspice runs at once), `make production-slow` runs it at slow on the first two
mismatch seeds (58 to 72 CPU minutes a seed on commit e7fc5a3), and `make qphase` runs the
held trim test with the same changes (six runs, about 50 minutes on four cores, on the
first opamp). `make crossings` runs the block benches and `alias` at six crossings of the
specified ranges, one after another (about 50 CPU minutes on the first opamp), and `make
sampler-crossings` runs the `sampler` bench at the eight crossings of process, supply and
temperature and at ss, 1.08 V, 85 C with wcs passives (44 to 47 minutes each with twelve
runs at once on 8 cores, design notes, sampler at the crossings). Python 3 with numpy, pytest, gdstk and
matplotlib (from PyPI, listed in `requirements.txt`), ngspice with the kit's OSDI models
and d_cosim, Icarus Verilog, KLayout, OpenROAD with the flow scripts under `FLOW_HOME`, and
the IHP SG13G2 kit under `PDK_ROOT` are needed.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, `sampler.spice`, and the writer of `core.spice` |
| layout/ | the drawing of `core`, `opamp` and `gm`: kit PCells, transistor cells, rows of fingers, placement and routing, picture |
| rtl/ | the phase generator |
| model/ | the real-number model and its Icarus testbench |
| tb/ | the logic bench, the reset test and the trim reader around the model |
| flow/ | the OpenROAD flow of the phase generator |
| benches/ | ngspice testbenches, their post scripts and the shared drive files |
| python/putsinc/ | reference response, ring model, gm/ID tables, measurements, trim, production trim, model bench, noise estimate, plots |
| tests/ | tests of every measurement, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the sign-off configurations of the sampler, the drawn core, the drawn opamp and the drawn transconductor, the locked limits copy and the pending list |
| doc/ | datasheet, design review, design notes and plots |
