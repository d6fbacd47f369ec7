import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def symbol_pins(path):
    return re.findall(r"^B 5 [-\d. ]+\{name=(\w+) dir=(\w+)\}", path.read_text(), re.MULTILINE)


def test_ifchain_symbol_pins_follow_the_subcircuit():
    pins = symbol_pins(ROOT / "design/ifchain.sym")
    assert [name for name, _ in pins] == subcircuit_ports(ROOT / "design/ifchain.spice", "ifchain")


def test_ifchain_symbol_directions():
    directions = dict(symbol_pins(ROOT / "design/ifchain.sym"))
    assert {name for name, kind in directions.items() if kind == "out"} == {"det", "det_ref"}
    assert {name for name, kind in directions.items() if kind == "inout"} == {"vdd", "vss"}
