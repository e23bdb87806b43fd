"""The library's naming grammar, parsed in one place.

cell:    flopmux__<family>_<drive>     e.g. flopmux__inv_1, flopmux__tcff_2
liberty: flopmux__<corner>.lib         corner = <process>_<temp>C_<v>v<vv>, e.g. tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95
"""
import re
from dataclasses import dataclass

LIB = "flopmux"
_CELL = re.compile(r"^(?:flopmux__)?(?P<family>[a-z][a-z0-9]*?)_(?P<drive>[0-9]+)$")
_CORNER = re.compile(r"^(?P<proc>tt|ss|ff|sf|fs)_(?P<temp>n?[0-9]{2,3})C_(?P<vi>[0-9])v(?P<vf>[0-9]{2})$")


class NameError_(ValueError):
    pass


@dataclass(frozen=True)
class CellName:
    family: str
    drive: int

    @property
    def short(self):
        return f"{self.family}_{self.drive}"

    @property
    def full(self):
        return f"{LIB}__{self.family}_{self.drive}"


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        t = f"n{abs(int(self.temp)):02d}" if self.temp < 0 else f"{int(self.temp):03d}"
        v = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{t}C_{v}"

    @property
    def libfile(self):
        return f"{LIB}__{self.name}.lib"


def parse_cell(name: str) -> CellName:
    m = _CELL.match(name)
    if not m:
        raise NameError_(f"not a flopmux cell name: {name!r} (expected flopmux__<family>_<drive>)")
    return CellName(m["family"], int(m["drive"]))


def parse_corner(name: str) -> Corner:
    n = name[len(LIB) + 2:] if name.startswith(LIB + "__") else name
    n = n[:-4] if n.endswith(".lib") else n
    m = _CORNER.match(n)
    if not m:
        raise NameError_(f"not a corner name: {name!r} (expected e.g. tt_025C_1v80)")
    t = m["temp"]
    temp = -float(t[1:]) if t.startswith("n") else float(t)
    return Corner(m["proc"], temp, float(f"{m['vi']}.{m['vf']}"))


CORNERS = {c: parse_corner(c) for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")}
LIB_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")   # Liberty written for these (issues 2, 3)
