"""The end-to-end power check (issue 18, part 2), independent of the characterizer.

Per registered cell and corner (tt, ss): a fixed-seed sequence of COUNT input changes
(sequence.py) at the comparison input transition (spec characterization.
compare_input_transition) with the comparison load (the first of compare_loads) on every
output, simulated in ngspice on the extracted cell (build/ext/<corner>/<cell>.spice, the
small model library viafinger.char.models.model_lib; sim.py): the energy drawn from VPWR.
The same energy predicted from the committed Liberty (views/lib/viafinger_hd__<corner>.lib,
this folder's own reader liberty.py) as OpenSTA accounts it (predict.py).  ratio =
predicted / simulated; the figure is met within TOL.

The kit side (side="kit"): the cell's nearest kit cell (viafinger.cells kit_equivalent),
extracted by Magic the way tests/report_bench/bench.py kit_extract does (that function,
loaded under its own module name), with the kit's Liberty
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner name>.lib) and the
same sequence (seeded by our cell's name): printed beside ours as an anchor, not a pass mark.

Shares no code with viafinger.char or viafinger.views: from viafinger it reads the registry
(pins, functions, kit equivalents), the spec (corners, the comparison point), paths, the kit's
paths and the model library file.

`python tests/power_bench/run.py [--kit] [--cell C ...] [--corner K ...]`: prints the ratios
(--kit: the kit cells' beside ours).
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if __package__ in (None, ""):
    sys.path.insert(0, str(HERE.parent))
    __package__ = "power_bench"          # noqa: A001 (run as a script: the package's own imports)

from viafinger import cells, kit, paths                                  # noqa: E402
from viafinger.char.models import model_lib                              # noqa: E402
from viafinger.spec import corner as spec_corner                         # noqa: E402
from viafinger.spec import spec                                          # noqa: E402

from . import liberty, predict, sequence, sim                            # noqa: E402

TOL = 0.10
CORNERS = ("tt", "ss")


def met(r: float) -> bool:
    """The figure's verdict: predicted / simulated within 1 +- TOL (a ratio that is not a
    finite positive number is an error, never a verdict)."""
    if not (math.isfinite(r) and r > 0):
        raise ValueError(f"energy ratio {r!r} is not a finite positive number")
    return abs(r - 1) <= TOL


def our_liberty(corner_key: str) -> Path:
    return paths.liberty(spec_corner(corner_key)["name"])


def kit_liberty(corner_key: str) -> Path:
    """The kit's sky130_fd_sc_hd Liberty of the corner (viafinger.kit: a clear error where the
    kit lacks it)."""
    return kit.sc_lib(spec_corner(corner_key)["name"])


def kit_netlist(cell: str, corner_key: str, run: Path) -> Path:
    """The kit cell's C-only netlist, extracted by Magic into `run` (report bench's kit_extract)."""
    return sim.report_bench().kit_extract(kit.path("sc_gds"), cells.get(cell).kit_equivalent,
                                       spec_corner(corner_key)["cell_rc"], run)


def the_sequence(cell: str, count: int = sequence.COUNT) -> sequence.Sequence:
    ch = spec()["characterization"]
    return sequence.make(cell, list(cells.get(cell).inputs), float(ch["compare_input_transition"]),
                         float(ch["compare_loads"][0]), count)


def simulate(cell: str, corner_key: str, side: str = "ours", netlist: Path | None = None,
             seq: sequence.Sequence | None = None) -> dict:
    """The simulated side of one cell (ours, or its kit cell: side="kit") at a corner."""
    cd = cells.get(cell)
    name = cell if side == "ours" else cd.kit_equivalent
    run = paths.run_dir("power_e2e", f"{corner_key}_{name}")
    if netlist is None:
        netlist = paths.extracted(cell, corner_key) if side == "ours" else kit_netlist(cell, corner_key, run / "kit")
    seq = seq or the_sequence(cell)
    return {"seq": seq, "name": name,
            **sim.simulate(cell=name, netlist=netlist, model_lib=model_lib(corner_key), corner=spec_corner(corner_key),
                           seq=seq, outputs=dict(cd.outputs), run=run)}


def prediction(cell: str, corner_key: str, lib: liberty.Library, seq: sequence.Sequence, side: str = "ours") -> dict:
    cd = cells.get(cell)
    name = cell if side == "ours" else cd.kit_equivalent
    return predict.predict(lib, name, seq, float(spec_corner(corner_key)["voltage"]), dict(cd.outputs))


def ratio(cell: str, corner_key: str, lib: liberty.Library, simulated: dict, side: str = "ours") -> float:
    return prediction(cell, corner_key, lib, simulated["seq"], side)["energy"] / simulated["energy"]


def line(side: str, cell: str, k: str, s: dict, p: dict) -> str:
    r = p["energy"] / s["energy"]
    return (f"{side:4} {k} {s['name']:24} ratio {r:.4f} {'ok  ' if met(r) else 'OVER' if r > 1 else 'UNDER'}"
            f" sim {s['energy'] * 1e15:9.2f} fJ  pred {p['energy'] * 1e15:9.2f} fJ (internal"
            f" {p['internal'] * 1e15:.2f}, C V^2/2 {p['load'] * 1e15:.2f}, input pins {p['input'] * 1e15:.2f},"
            f" leakage {p['leakage'] * 1e15:.3f}) toggles {p['toggles']}  ngspice CPU {s['cpu']:.2f} s")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--kit", action="store_true", help="the kit cells beside ours")
    ap.add_argument("--cell", nargs="*", default=None)
    ap.add_argument("--corner", nargs="*", default=list(CORNERS))
    a = ap.parse_args(argv)
    bad = 0
    for k in a.corner:
        libs = {"ours": liberty.Library(our_liberty(k))}
        if a.kit:
            libs["kit"] = liberty.Library(kit_liberty(k))
        for cell in a.cell or cells.names():
            for side, lib in libs.items():
                s = simulate(cell, k, side)
                p = prediction(cell, k, lib, s["seq"], side)
                print(line(side, cell, k, s, p), flush=True)
                bad += side == "ours" and not met(p["energy"] / s["energy"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
