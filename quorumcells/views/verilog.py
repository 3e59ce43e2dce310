"""Write build/lib/qc12t.v: a functional model with a specify block per cell, from
the cell's family (quorumcells.families: its Verilog form and timing arcs),
the port order of its CDL and the Liberty files named by `verilog_delays`
(quorumcells library specification, §4).

Specify delays. Each path (related pin => output) carries
(rise_min:rise_typ:rise_max, fall_min:fall_typ:fall_max) in ps, the min, typ
and max value read from the Liberty file of the `verilog_delays` corner of
that name (lib_dir/qc12t__<corner>.lib). Each value is the Liberty table
value at the reference point of §4, all of whose numbers come from that one
Liberty file:

- Load. The output load of a rising output edge is four times inv_1's A-pin
  `rise_capacitance`, of a falling one four times its `fall_capacitance`
  (the four inv_1 inputs see the same edge as the output drives).
- Input transition. (S_rise, S_fall), the rise and fall transition that
  inv_1 makes into that load when driven by inv_1 (an inv_1 chain at FO4): the
  fixed point of
      S_rise' = rise_transition_inv_1(S_in(rise), 4 rise_capacitance)
      S_fall' = fall_transition_inv_1(S_in(fall), 4 fall_capacitance)
  where S_in(e) is the transition of the input edge that makes the output
  edge e: for inv_1's negative_unate arc S_in(rise) = S_fall and
  S_in(fall) = S_rise. Both start at the file's least index_1 value and are
  updated together from the previous pair (Jacobi); the iteration stops when
  both change by at most FIXED_POINT_REL_TOL of their value, and fails by name
  (ViewError) if that has not happened after FIXED_POINT_MAX_ITER updates or
  if a point leaves the table.
- Which edge feeds which. For an arc of timing_sense positive_unate the
  output's rise delay is cell_rise at input transition S_rise and its fall
  delay cell_fall at S_fall; for negative_unate cell_rise at S_fall and
  cell_fall at S_rise. The Liberty's timing_sense must be the family's.
- Interpolation. Bilinear in the table's grid cell that holds the point
  (quorumcells.views.libtables.bilinear); a point outside a table's indices
  fails by name, nothing is extrapolated.

Values are printed as whole ps under `timescale 1ps / 1ps (Yosys keeps
integer delays as numbers; a decimal one it turns into a string, with a
warning). A value that prints as zero or less, a min above its typ or a typ
above its max fails by name. A missing Liberty, cell, arc, table or
capacitance fails by name (ViewError).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import cards, config
from ..families import POWER_PINS
from ..stategraph import liberty_arcs
from . import ViewError
from . import libtables
from .cdllib import read_cell
from .render import render, write_whole

SUPPLY = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}
POLARITY = {"positive_unate": "+", "negative_unate": "-"}
ROLES = ("min", "typ", "max")
FANOUT = 4                       # §4: four inv_1 A-pin capacitances
REF_CELL = "inv_1"
REF_IN, REF_OUT = "A", "Y"
FIXED_POINT_MAX_ITER = 100
FIXED_POINT_REL_TOL = 1e-9
PS = 1e-12                       # the Verilog's time unit (`timescale 1ps / 1ps)


def default_path() -> Path:
    return config.views_dir() / f"{config.template()['site']['name']}.v"


def delay_corners() -> dict[str, str]:
    """role (min, typ, max) -> Liberty corner, from `verilog_delays` of the spec."""
    vd = config.spec().get("verilog_delays")
    if not isinstance(vd, dict) or set(vd) != set(ROLES):
        raise ViewError(f"spec verilog_delays: a corner for each of {', '.join(ROLES)}, not {vd!r}")
    return {r: vd[r] for r in ROLES}


def liberty_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{config.template()['site']['name']}__{corner}.lib"


@dataclass(frozen=True)
class RefPoint:
    """The §4 reference point of one Liberty file (its own units)."""
    corner: str
    load_rise: float
    load_fall: float
    slew_rise: float
    slew_fall: float
    iterations: int

    def slew_of_input(self, sense: str, out_edge: str) -> float:
        """The input transition that feeds output edge out_edge of an arc of this sense."""
        if sense == "positive_unate":
            return self.slew_rise if out_edge == "rise" else self.slew_fall
        if sense == "negative_unate":
            return self.slew_fall if out_edge == "rise" else self.slew_rise
        raise ViewError(f"timing_sense {sense!r}: positive_unate or negative_unate handled")

    def load(self, out_edge: str) -> float:
        return self.load_rise if out_edge == "rise" else self.load_fall


def reference_point(lib: libtables.Library, corner: str) -> RefPoint:
    """The load and input transition of §4 in `lib` (see the module's docstring)."""
    inv = config.full_name(REF_CELL)
    cap_r = lib.pin_attr(inv, REF_IN, "rise_capacitance")
    cap_f = lib.pin_attr(inv, REF_IN, "fall_capacitance")
    if not (cap_r > 0 and cap_f > 0):
        raise ViewError(f"{lib.path}: {inv} pin {REF_IN} capacitance {cap_r}/{cap_f} not positive")
    arc = lib.arc(inv, REF_IN, REF_OUT)
    tr = lib.table(inv, REF_IN, REF_OUT, "rise_transition")
    tf = lib.table(inv, REF_IN, REF_OUT, "fall_transition")
    load_r, load_f = FANOUT * cap_r, FANOUT * cap_f
    s_r = s_f = lib.smallest_index_1()
    what = f"{lib.path}: {inv} {REF_IN} -> {REF_OUT}"
    for n in range(1, FIXED_POINT_MAX_ITER + 1):
        pt = RefPoint(corner, load_r, load_f, s_r, s_f, n)
        new_r = libtables.bilinear(tr, pt.slew_of_input(arc.sense, "rise"), load_r,
                                   f"{what} rise_transition (inv_1 FO4 fixed point, step {n})")
        new_f = libtables.bilinear(tf, pt.slew_of_input(arc.sense, "fall"), load_f,
                                   f"{what} fall_transition (inv_1 FO4 fixed point, step {n})")
        done = (abs(new_r - s_r) <= FIXED_POINT_REL_TOL * abs(new_r)
                and abs(new_f - s_f) <= FIXED_POINT_REL_TOL * abs(new_f))
        s_r, s_f = new_r, new_f
        if done:
            if not (s_r > 0 and s_f > 0):
                raise ViewError(f"{what}: FO4 input transition {s_r}/{s_f} not positive")
            return RefPoint(corner, load_r, load_f, s_r, s_f, n)
    raise ViewError(f"{what}: the inv_1 FO4 input transition did not settle in "
                    f"{FIXED_POINT_MAX_ITER} steps (last rise {s_r:.6g}, fall {s_f:.6g}; "
                    f"tolerance {FIXED_POINT_REL_TOL:g} of the value)")


def arc_delays(lib: libtables.Library, ref: RefPoint, cell: str, related_pin: str, pin: str,
               sense: str) -> dict[str, float]:
    """{'rise': ps, 'fall': ps} of one arc at the reference point."""
    name = config.full_name(cell)
    arc = lib.arc(name, related_pin, pin)
    if arc.sense != sense:
        raise ViewError(f"{lib.path}: {name} {related_pin} -> {pin} has timing_sense "
                        f"{arc.sense or '(none)'}, the family's arc is {sense}")
    out = {}
    for edge in ("rise", "fall"):
        t = lib.table(name, related_pin, pin, f"cell_{edge}")
        v = libtables.bilinear(t, ref.slew_of_input(sense, edge), ref.load(edge),
                               f"{lib.path}: {name} {related_pin} -> {pin} cell_{edge}")
        out[edge] = v * lib.time_unit_s / PS
    return out


def fmt(v: float) -> str:
    """A delay in ps as printed: a whole number."""
    return f"{v:.0f}"


def read_delay_libs(lib_dir: Path) -> dict[str, tuple[libtables.Library, RefPoint]]:
    """role -> (Library, RefPoint) for min, typ and max."""
    out = {}
    for role, corner in delay_corners().items():
        p = liberty_path(lib_dir, corner)
        if not p.is_file():
            raise ViewError(f"verilog_delays {role}: Liberty missing: {p}")
        lib = libtables.read(p)
        out[role] = (lib, reference_point(lib, corner))
    return out


def cell_entry(cell: str, libs: dict | None) -> dict:
    m = cards.family_of(cell)
    name = config.full_name(cell)
    _, ports = read_cell(cell)
    want = set(m.inputs) | set(m.outputs) | set(POWER_PINS)
    if set(ports) != want or len(ports) != len(want):
        raise ViewError(f"{name}: CDL ports {ports}, the family {m.name}'s {sorted(want)}")
    sig = [p for p in ports if p not in POWER_PINS]
    paths = []
    for o, r, s in liberty_arcs(m):
        d = {role: arc_delays(lib, ref, cell, r, o, s) for role, (lib, ref) in libs.items()}
        txt = {}
        for edge in ("rise", "fall"):
            vals = [d[role][edge] for role in ROLES]
            printed = [fmt(v) for v in vals]
            for role, pv in zip(ROLES, printed):
                if float(pv) <= 0:
                    raise ViewError(f"{name} {r} -> {o} {edge} delay ({role}, "
                                    f"{libs[role][1].corner}) prints as {pv} ps: a delay is never zero")
            if not (vals[0] <= vals[1] <= vals[2]):
                raise ViewError(f"{name} {r} -> {o} {edge} delay min {printed[0]} / typ {printed[1]} / "
                                f"max {printed[2]} ps out of order (corners "
                                f"{', '.join(libs[x][1].corner for x in ROLES)})")
            txt[edge] = ":".join(printed)
        paths.append({"from": r, "to": o, "pol": POLARITY.get(s, ""),
                      "rise": txt["rise"], "fall": txt["fall"]})
    return {"name": name, "doc": m.doc, "ports": sig, "ports_pp": ports,
            "inputs": list(m.inputs), "outputs": list(m.outputs), "body": m.verilog,
            "power": [{"name": p, "supply": SUPPLY[p]} for p in ports if p in POWER_PINS],
            "paths": paths}


def verilog_text(cells: list[str], lib_dir: Path) -> str:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/cell.yaml in the registry)")
    libs = read_delay_libs(lib_dir)
    refs = []
    for role in ROLES:
        lib, ref = libs[role]
        k = lib.time_unit_s / 1e-9
        refs.append({"role": role, "corner": ref.corner, "file": lib.path.name,
                     "load_rise": f"{ref.load_rise * lib.cap_unit_f * 1e12:.6g}",
                     "load_fall": f"{ref.load_fall * lib.cap_unit_f * 1e12:.6g}",
                     "slew_rise": f"{ref.slew_rise * k:.6g}", "slew_fall": f"{ref.slew_fall * k:.6g}",
                     "iterations": ref.iterations})
    return render("qc12t.v.j2", lib=config.template()["site"]["name"], refs=refs,
                  cells=[cell_entry(c, libs) for c in cells])


def write(cells: list[str] | None = None, out: Path | None = None, lib_dir: Path | None = None) -> Path:
    """Write the Verilog to `out` (default build/lib/qc12t.v), its delays from the
    Liberty files lib_dir/qc12t__<corner>.lib of `verilog_delays` (default:
    the folder the Verilog is written into when `out` is given, else the
    build's views folder, build/lib/)."""
    lib_dir = Path(lib_dir) if lib_dir else (Path(out).parent if out else config.views_dir())
    out = Path(out) if out else default_path()
    return write_whole(out, verilog_text(cards.cells() if cells is None else cells, lib_dir))
