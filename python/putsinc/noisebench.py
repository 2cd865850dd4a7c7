"""Noise bench: .noise of the transconductor and the opamp, and the clocked estimate"""

import math
import os
import re
import subprocess
import sys

from putsinc import records
from putsinc.noisebudget import BOLTZMANN, NoiseInputs, dynamic_range
from putsinc.netlist import subckt_lines
from putsinc.records import spice_number

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
GM_NOISE_HZ = 50e6
OPAMP_NOISE_HZ = 87.5e3
FIGURES = ("gm_density", "opamp_density", "dump_current", "rppd_density", "rppd_current",
           "vctl_v", "opamp_out_v")


def rppd_geometry():
    """Width and length of each series segment of the transconductor's input resistor"""
    segments = []
    for line in subckt_lines(os.path.join(ROOT, "spice", "gm.spice"), "gm_side"):
        words = line.split()
        if words and words[0].lower().startswith("xrin") and "rppd" in words:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            segments.append((params["w"], params["l"]))
    if not segments:
        raise ValueError("the transconductor has no rppd input resistor")
    return segments


def resistor_chain(name, start, end, segments):
    """Series rppd segments from start to end, as the input resistor is built"""
    nodes = [start] + [f"{name}_{k}" for k in range(1, len(segments))] + [end]
    return "\n".join(f"X{name}{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={w} l={l}"
                     for k, (w, l) in enumerate(segments))


def deck_text(header, netlist):
    segments = rppd_geometry()
    return f"""* noise bench
.include {header}
.include {netlist}

* transconductor into on switches and held summing nodes
Vsupply vdd 0 {{vdd}}
Ibias_gm ib_gm 0 10u
Vctl vctl 0 {{vdd/2}}
Vcm cm 0 {{2*vdd/3}}
Vdiff diff 0 dc 0 ac 1
Ep ifp_src cm diff 0 0.5
En ifn_src cm diff 0 -0.5
Rp ifp_src ifp 50
Rn ifn_src ifn 50
Xgm ifp ifn outp outn vctl ib_gm xp xn xp xn vdd 0 gm
Xswp outp vdd sense_p 0 sg13_lv_nmos w=20u l=0.13u ng=4
Xswn outn vdd sense_n 0 sg13_lv_nmos w=20u l=0.13u ng=4
Rsense_p sense_p held_p 10 noisy=0
Rsense_n sense_n held_n 10 noisy=0
Vheld_p held_p 0 {{vdd/3}}
Vheld_n held_n 0 {{vdd/3}}

* integrator with its bench DC path
Ibias_op ib_op 0 10u
Vgnd vgnd 0 dc {{vdd/3}} ac 0
Xop sum vgnd out ib_op vdd 0 opamp
Xcf out sum cap_cmim w=134.7u l=134.7u
Xdc out sum 0 rhigh w=0.5u l=3400u b=9 m=1
Xload out 0 cap_cmim w=25.8u l=25.8u

* core at code 8 with phase 0 on, for the path from sip to the dump
Vpath_out path_out 0 {{vdd/3 + 1m}}
Vpath_dump path_dump 0 {{vdd/3}}
Vpath_held path_held 0 {{vdd/3}}
Vpath_outputs path_outputs 0 {{vdd/2}}
Vpath_low path_low 0 0
Xpath path_inp path_inn path_dump path_out path_held path_held path_held
+ path_outputs path_outputs path_outputs path_outputs vdd path_low path_low path_low
+ path_low path_low path_low vdd vdd vdd vdd path_low vdd path_low path_low path_low
+ path_low vdd vdd vdd vdd 0 core

* input resistor alone, for its noise and its value
Vres res_in 0 dc 0 ac 1
{resistor_chain('res', 'res_in', 'res_out', segments)}
Rres_load res_out 0 1e9 noisy=0
Vres_dc res_dc 0 0.1
{resistor_chain('res_dc', 'res_dc', '0', segments)}

.options method=gear reltol=1e-4
.control
* set vctl for zero DC into the held nodes
dc Vctl 0.2 1.0 0.005
let held_sum = i(vheld_p) + i(vheld_n)
meas dc vctl_zero when held_sum=0
alter Vctl dc = $&vctl_zero
destroy all
op
echo "vctl_v = $&v(vctl)"
echo "opamp_out_v = $&v(out)"
echo "rppd_current = $&i(vres_dc)"

* take the dump path's current less its leakage, with sip back at vgnd
let signal = i(vpath_dump)
set signal_a = $&signal
let level = v(path_dump)
set level_v = $&level
alter Vpath_out dc = $level_v
op
let dump_current = $signal_a - i(vpath_dump)
echo "dump_current = $&dump_current"
destroy all

* transconductor, input referred at 50 MHz
noise v(sense_p, sense_n) Vdiff lin 3 {GM_NOISE_HZ * 0.99:g} {GM_NOISE_HZ * 1.01:g}
setplot noise1
let gm_density = inoise_spectrum[1]
echo "gm_density = $&gm_density"
destroy all

* opamp, input referred at 87.5 kHz
noise v(out) Vgnd lin 3 {OPAMP_NOISE_HZ * 0.99:g} {OPAMP_NOISE_HZ * 1.01:g}
setplot noise1
let opamp_density = inoise_spectrum[1]
echo "opamp_density = $&opamp_density"
destroy all

* input resistor, its own voltage noise
noise v(res_out) Vres lin 3 0.99e6 1.01e6
setplot noise1
let rppd_density = onoise_spectrum[1]
echo "rppd_density = $&rppd_density"
.endc
.end
"""


def parse(log_text):
    """Figures that the deck printed, all of which must be there"""
    figures = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = spice_number(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the noise deck printed no {', '.join(missing)}")
    return figures


def estimate(figures, temperature_c):
    """Dynamic range and its parts from the deck's figures"""
    dump_ohm = 1e-3 / abs(figures["dump_current"])
    inputs = NoiseInputs(
        gm_input_density=figures["gm_density"],
        opamp_input_density=figures["opamp_density"],
        dump_path_ohm=dump_ohm,
        temperature_c=temperature_c,
    )
    total, shares = dynamic_range(inputs)

    # the input resistor's voltage noise against 4kTR
    resistance = 0.1 / abs(figures["rppd_current"])
    kelvin = temperature_c + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    result = {
        "dr_db": total,
        "dr_gm_db": shares["gm"],
        "dr_opamp_db": shares["opamp"],
        "dr_ktc_db": shares["ktc"],
        "gm_noise_nv": figures["gm_density"] * 1e9,
        "opamp_noise_nv": figures["opamp_density"] * 1e9,
        "dump_path_kohm": dump_ohm / 1e3,
        "rppd_noise_ratio": figures["rppd_density"] / expected,
    }
    return result


def main():
    folder = records.run_folder()
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    deck = os.path.join(folder, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    print("noise: running .noise of the transconductor and the opamp", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"noise: ngspice failed, see {folder}/ngspice.log")
    figures = parse(result.stdout)

    # the opamp must sit inside its swing for its noise to count
    supply = float(os.environ["SIGNOFF_VDD"])
    if abs(figures["opamp_out_v"] - supply / 2) > 0.36:
        sys.exit(f"noise: opamp output {figures['opamp_out_v']:.3f} V is outside vcmo +/- 0.36 V")

    for name, value in estimate(figures, temperature_c).items():
        records.print_figure(name, value)


if __name__ == "__main__":
    main()
