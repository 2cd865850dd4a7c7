"""Reference response on the capacitors of the simulated netlist"""

import pytest

from putsinc import netlist, reference
from putsinc.reference import Sampler


def test_core_capacitors_give_planned_pole():
    feedback, rotating = netlist.core_capacitors()
    fixed = sum(feedback.values()) / 4
    turning = sum(rotating.values()) / 4
    print(f"netlist: CF {fixed * 1e12:.3f} pF, CR {turning * 1e12:.3f} pF")
    centre, bandwidth = reference.centre_and_bandwidth(Sampler(fixed_farad=fixed, rotating_farad=turning))
    print(f"reference on the netlist: centre {centre:.0f} Hz, bandwidth {bandwidth:.0f} Hz")
    assert centre == pytest.approx(87.5e3, rel=0.05)
    assert bandwidth == pytest.approx(160.6e3, rel=0.05)


def test_unit_capacitor():
    # a 23.09 um square is 0.80 pF with its edge
    assert netlist.cmim_farad(23.09e-6, 23.09e-6) == pytest.approx(0.8035e-12, rel=1e-3)


def test_garbled_core_fails(tmp_path):
    broken = tmp_path / "core.spice"
    broken.write_text(".subckt core a b\nxc1 oip sip cap_cmim w=23u l=23u\n.ends\n")
    with pytest.raises(ValueError):
        netlist.core_capacitors(str(broken))
    missing = tmp_path / "none.spice"
    missing.write_text("* nothing\n")
    with pytest.raises(ValueError):
        netlist.core_capacitors(str(missing))


def test_dummy_units_are_not_counted(tmp_path):
    # an extracted core lists its dummy ring as units with both plates on vss
    lines = [".subckt core a b"]
    for index, (top, bottom) in enumerate([("oip", "sip"), ("oqp", "sqp"), ("oin", "sin"), ("oqn", "sqn")]):
        lines.append(f"X{index} {top} {bottom} cap_cmim l=23.09u w=23.09u")
        lines.append(f"X{index + 10} top{index} bot{index} cap_cmim l=23.09u w=23.09u")
    lines += ["X20 vss vss cap_cmim l=23.09u w=23.09u", "X21 vss vss cap_cmim l=23.09u w=23.09u", ".ends"]
    core = tmp_path / "core.spice"
    core.write_text("\n".join(lines) + "\n")
    feedback, rotating = netlist.core_capacitors(str(core))
    assert len(feedback) == 4 and len(rotating) == 4
