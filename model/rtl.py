# ------------------------------------------------------------------------------------------------
# model/rtl.py: the delimiter and capture map read from the RTL
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

PKG = Path(__file__).resolve().parent.parent / "rtl" / "ocapick_pkg.sv"
NS = 8          # samples a path delivers in one ck250 cycle


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no RTL package at {path}")
    return path.read_text()


def delimiter(path=PKG):
    """DELIM as an int: bit i is the i-th bit on the line."""
    m = re.search(r"localparam\s+logic\s*\[15:0\]\s*DELIM\s*=\s*16'h([0-9A-Fa-f_]{4,5})\s*;",
                  _text(path))
    if not m:
        raise ValueError(f"no 16'h DELIM in {path}")
    return int(m.group(1).replace("_", ""), 16)


def _src_list(text, name, path):
    m = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\{{([^}}]*)\}}\s*;", text)
    if not m:
        raise ValueError(f"no {name} in {path}")
    fields = [f.strip() for f in m.group(1).split(",")]
    values = []
    for f in fields:
        v = re.fullmatch(r"5'd(\d+)", f)
        if not v:
            raise ValueError(f"{name} in {path}: unreadable entry {f!r}")
        values.append(int(v.group(1)))
    if len(values) != NS or any(v > 31 for v in values):
        raise ValueError(f"{name} in {path}: {len(values)} entries, expected {NS} of 0..31")
    # listed from sample NS-1 down to sample 0
    return values[::-1]


def capture_map(path=PKG):
    """(EVEN_SRC, ODD_SRC): for path sample k of a cycle (k = 0 the oldest), its source bit of
    {d of the previous cycle, d of this cycle} (16..31: the previous cycle's d[src - 16])."""
    text = _text(path)
    even, odd = _src_list(text, "EVEN_SRC", path), _src_list(text, "ODD_SRC", path)
    if len({s % 16 for s in even + odd}) != 2 * NS:
        raise ValueError(f"the capture map in {path} does not use each d bit exactly once")
    return even, odd
