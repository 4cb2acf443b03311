from pathlib import Path

import pytest

from epistep.converter import Environment

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write_table(tmp_path):
    def write(names, rows, name="waves.txt"):
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        return path

    return write


@pytest.fixture
def environment(tmp_path, monkeypatch):
    """A bench's environment as signoff would set it, with its results in tmp_path."""
    bench = Environment(vdd=1.2, vref=1.0, vcm=0.6, header="", netlist="", folder=tmp_path)
    monkeypatch.setattr(Environment, "from_signoff", classmethod(lambda cls: bench))
    return bench


def figures(text):
    """The `name = number` lines that a bench printed."""
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)
