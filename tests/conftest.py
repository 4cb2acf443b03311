from pathlib import Path

import pytest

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
