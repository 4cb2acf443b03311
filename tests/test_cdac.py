import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

GENERATOR = Path(__file__).resolve().parents[1] / "scripts" / "gen_cdac.py"


def test_units_per_bottom_plate(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    text = (tmp_path / "cdac.sch").read_text()

    units = re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\} (-?\d+) (-?\d+) 0 0 \{(.*)\}$", text, re.M)
    assert len(units) == 512
    assert all("w=1.15u l=1.15u" in attributes and "m=1 " in attributes for _, _, attributes in units)

    labels = {
        (int(x), int(y)): net
        for x, y, net in re.findall(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) 0 \d \{name=\S+ lab=(\S+)\}$", text, re.M)
    }
    tops = Counter(labels[(int(x), int(y) - 30)] for x, y, _ in units)
    bottoms = Counter(labels[(int(x), int(y) + 30)] for x, y, _ in units)

    assert tops == {"TOP": 512}
    expected = {"BP1": 1, "VREFN": 1}
    for bit in range(9, 1, -1):
        expected[f"BP{bit}"] = expected[f"BN{bit}"] = 2 ** (bit - 2)
    assert bottoms == expected


def test_port_order(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    order = "TOP BP9 BN9 BP8 BN8 BP7 BN7 BP6 BN6 BP5 BN5 BP4 BN4 BP3 BN3 BP2 BN2 BP1 VREFN".split()
    schematic = re.findall(r"^C \{i?o?pin\.sym\} .* lab=(\S+)\}$", (tmp_path / "cdac.sch").read_text(), re.M)
    symbol = re.findall(r"^B 5 .*\{name=(\S+) dir=", (tmp_path / "cdac.sym").read_text(), re.M)
    assert schematic == order
    assert symbol == order
