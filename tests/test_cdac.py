import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

GENERATOR = Path(__file__).resolve().parents[1] / "scripts" / "gen_cdac.py"


def generate(folder):
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return (folder / "cdac.sch").read_text()


def test_units_per_bottom_plate(tmp_path):
    text = generate(tmp_path)

    capacitors = re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\} (-?\d+) (-?\d+) 0 0 \{(.*)\}$", text, re.M)
    assert len(capacitors) == 18
    assert all("w=1.15u l=1.15u" in attributes for _, _, attributes in capacitors)

    # each bottom plate's wire ends on the label of its net, each top plate's on the bus
    wires = re.findall(r"^N (-?\d+) (-?\d+) (-?\d+) (-?\d+) \{lab=(\S+)\}$", text, re.M)
    ends = {}
    for x1, y1, x2, y2, net in wires:
        ends[(int(x1), int(y1))] = ends[(int(x2), int(y2))] = net

    units = Counter()
    for x, y, attributes in capacitors:
        count = int(re.search(r"\bm=(\d+)\b", attributes).group(1))
        assert ends[(int(x), int(y) - 30)] == "TOP"
        units[ends[(int(x), int(y) + 30)]] += count

    expected = {"BP1": 1, "VREFN": 1}
    for bit in range(9, 1, -1):
        expected[f"BP{bit}"] = expected[f"BN{bit}"] = 2 ** (bit - 2)
    assert units == expected
    assert sum(units.values()) == 512


def test_port_order(tmp_path):
    text = generate(tmp_path)
    order = "TOP BP9 BN9 BP8 BN8 BP7 BN7 BP6 BN6 BP5 BN5 BP4 BN4 BP3 BN3 BP2 BN2 BP1 VREFN".split()
    schematic = re.findall(r"^C \{i?o?pin\.sym\} .* lab=(\S+)\}$", text, re.M)
    symbol = re.findall(r"^B 5 .*\{name=(\S+) dir=", (tmp_path / "cdac.sym").read_text(), re.M)
    assert schematic == order
    assert symbol == order
