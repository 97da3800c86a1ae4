import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "rtl" / "regs.sv"
ADDRESS = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*(ADDR_\w+)\s*=\s*\d+'h([0-9a-fA-F]+)\s*;")


def addresses(text=None):
    """The APB address map as rtl/regs.sv declares it."""
    text = SOURCE.read_text() if text is None else text
    found = {}
    for name, value in ADDRESS.findall(text):
        if name in found:
            raise ValueError(f"{name} is declared twice")
        found[name] = int(value, 16)
    if not found:
        raise ValueError("no ADDR_ localparam found")
    if len(set(found.values())) != len(found):
        raise ValueError("two registers share an address")
    return found


# ADDR_CONTROL and the rest as module names
globals().update(addresses())
