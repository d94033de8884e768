import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def device(path, name):
    """Model and w, l, ng of one device line of a netlist."""
    for line in open(os.path.join(ROOT, path)):
        fields = line.split()
        if fields and fields[0] == name:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            model = next(f for f in fields if f.startswith("sg13_"))
            return model, sizes["w"], sizes["l"], sizes.get("ng", "1")
    raise AssertionError(f"{path} has no {name}")


def test_integrator_bench_headroom_copy_matches_xmf1():
    # the integrator bench reads XMF1's saturation margin from a copy held at d1 and s1
    assert device("benches/integrator.sp", "XMF1") == device(
        "circuits/qtc_integrator.spice", "XMF1a")
