"""SPICE side of characterization: per-corner device models, the cell netlist, ngspice runs.

Device models
-------------
The spec names the kit's libs.tech/ngspice/sky130.lib.spice (the corners the kit Liberty
follows). Loading it whole takes ~16 s per ngspice session. Our cells use only the 1.8 V
FETs (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt and, for W < 0.42 um inside
areaid.sc, their special_ variants), so `model_lib(corner)` writes build/models/<process>.lib
that `.include`s, in place (absolute paths into $PDK_ROOT, nothing copied), only the files
that the `.lib <process>` section of sky130.lib.spice pulls in for those devices:

* the section's own `.param` lines (mc_mm_switch, mc_pr_switch),
* `.option scale` from the common all.spice (W/L are written in um),
* from corners/<process>.spice the `sky130_fd_pr__nfet_01v8__*` and
  `sky130_fd_pr__pfet_01v8_hvt__*` includes (the corner .pm3 model, which also defines the
  special_ subcircuit, and the mismatch parameter file).

It loads in ~0.3 s; tests/test_liberty.py::test_small_model_lib_is_identical checks once per
corner that a deck gives identical numbers with it and with the full `.lib` section.

Cell netlist
------------
Production reads only the C-only extracted netlist build/ext/<tt|ss|ff>/<cell>.spice (Magic
ext2spice; port order arbitrary, so cells are instantiated by port name). A missing file is
an error naming the path; there is no fallback to the hand-written CDL.
"""
from __future__ import annotations

import array
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit, paths
from ..errors import KitError, ViafingerError
from ..spec import corner as spec_corner
from ..spec import spec

# The device subcircuits our cells may use, and the model files that define them.
DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
)
_FILE_PREFIXES = ("sky130_fd_pr__nfet_01v8__", "sky130_fd_pr__pfet_01v8_hvt__")
# Plain (non-special) FETs below this width have no model bin in ngspice (FACTS).
MIN_PLAIN_W = 0.42

NGSPICE = "ngspice"


# ----------------------------------------------------------------------------- models
def models_file() -> Path:
    """The spec's model library ($PDK_ROOT expanded); must be the kit's ngspice_lib."""
    raw = spec()["corners"]["models"]
    root = str(kit.pdk_root())
    p = Path(raw.replace("$PDK_ROOT", root).replace("${PDK_ROOT}", root))
    if not p.exists():
        raise KitError(f"model library {p} (spec corners.models) does not exist")
    return p


def _lib_section(text: str, section: str) -> list[str]:
    lines, inside = [], False
    for line in text.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".lib ") and low.split()[1] == section.lower() and len(s.split()) == 2:
            inside = True
            continue
        if inside and low.startswith(".endl"):
            return lines
        if inside:
            lines.append(s)
    raise KitError(f"no '.lib {section}' section in the model library")


def _include_target(line: str, base: Path) -> Path:
    m = re.match(r'\.include\s+"?([^"\s]+)"?', line, re.I)
    if not m:
        raise KitError(f"cannot read include line {line!r}")
    return Path(os.path.normpath(base / m.group(1)))


def model_sources(corner_key: str) -> dict:
    """What the small library consists of for a corner: params, options, include files."""
    c = spec_corner(corner_key)
    process = c["process"]
    lib = models_file()
    section = _lib_section(lib.read_text(), process)
    params = [s for s in section if s.lower().startswith(".param")]
    fet_corner = None
    for s in section:
        if s.lower().startswith(".include"):
            t = _include_target(s, lib.parent)
            if t.parent.name == "corners" and t.name == f"{process}.spice":
                fet_corner = t
    if fet_corner is None:
        raise KitError(f"'.lib {process}' in {lib} includes no corners/{process}.spice")
    includes, options = [], []
    for s in fet_corner.read_text().splitlines():
        s = s.strip()
        if not s.lower().startswith(".include"):
            continue
        t = _include_target(s, fet_corner.parent)
        if t.name.startswith(_FILE_PREFIXES):
            includes.append(t)
        elif t.name == "all.spice":
            for a in t.read_text().splitlines():
                if a.strip().lower().startswith(".option"):
                    options.append(a.strip())
    if not includes:
        raise KitError(f"{fet_corner} includes no 1.8 V FET model files")
    for f in includes:
        if not f.exists():
            raise KitError(f"model file {f} (included by {fet_corner}) does not exist")
    defined = set()
    for f in includes:
        for m in re.finditer(r"^\.subckt\s+(\S+)", f.read_text(), re.I | re.M):
            defined.add(m.group(1).lower())
    missing = [d for d in DEVICES if d.lower() not in defined]
    if missing:
        raise KitError(f"the {process} FET files {', '.join(map(str, includes))} do not define {missing}")
    if not any("scale" in o.lower() for o in options):
        raise KitError(f"no '.option scale' found in the all.spice included by {fet_corner}")
    return {"process": process, "params": params, "options": options, "includes": includes,
            "library": lib, "section": process}


def model_lib(corner_key: str) -> Path:
    """Write (deterministically) and return build/models/<process>.lib for a corner."""
    src = model_sources(corner_key)
    out = paths.BUILD / "models" / f"sky130_fet18_{src['process']}.lib"
    lines = [
        f"* 1.8 V FET models of corner '{src['process']}' from {src['library']}",
        f"* (the files its '.lib {src['section']}' section includes for nfet_01v8, pfet_01v8_hvt",
        "*  and their special_ variants), included in place. Written by viafinger.char.models.",
        *src["params"],
        *src["options"],
        *[f'.include "{p}"' for p in src["includes"]],
        "",
    ]
    text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != text:
        tmp = out.with_suffix(".tmp%d" % os.getpid())
        tmp.write_text(text)
        tmp.replace(out)
    return out


def full_lib_line(corner_key: str) -> str:
    """The `.lib` card that loads the whole kit section (for the identity check)."""
    c = spec_corner(corner_key)
    return f'.lib "{models_file()}" {c["process"]}'


# ----------------------------------------------------------------------------- netlists
@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    text: str            # the .subckt ... .ends block, continuation lines joined
    source: Path


def read_subckt(path: Path, name: str) -> Subckt:
    """The subckt `name` from a SPICE file; checks its devices against DEVICES."""
    path = Path(path)
    if not path.exists():
        raise ViafingerError(
            f"extracted netlist {path} is missing: run the extraction of {name} first "
            "(characterization never falls back to the CDL); nothing was written")
    raw = path.read_text().splitlines()
    joined: list[str] = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    block, inside, ports = [], False, None
    for line in joined:
        toks = line.split()
        if not toks:
            continue
        low = toks[0].lower()
        if low == ".subckt" and len(toks) > 1 and toks[1] == name:
            inside = True
            ports = tuple(t for t in toks[2:] if "=" not in t)
            block.append(line)
            continue
        if inside:
            block.append(line)
            if low == ".ends":
                break
    if not block or block[-1].split()[0].lower() != ".ends":
        raise ViafingerError(f"{path} has no complete '.subckt {name}' block")
    for line in block[1:-1]:
        toks = line.split()
        if toks[0][0] in "*$":
            continue
        if toks[0][0] in "xX":
            model = next((t for t in toks[1:] if t.lower().startswith("sky130_") and "=" not in t), None)
            if model is None or model.lower() not in {d.lower() for d in DEVICES}:
                raise ViafingerError(f"{path}: device {toks[0]} uses {model!r}, not one of {DEVICES}")
            if "special" not in model:
                w = next((float(t.split("=")[1]) for t in toks if t.lower().startswith("w=")), None)
                if w is not None and w < MIN_PLAIN_W - 1e-9:
                    raise ViafingerError(f"{path}: {toks[0]} is a plain {model} with W={w} < {MIN_PLAIN_W} "
                                         "(no model bin; inside areaid.sc it must extract as special_)")
        elif toks[0][0] not in "cCrR":
            raise ViafingerError(f"{path}: unexpected card {toks[0]!r} in {name}")
    return Subckt(name, ports, "\n".join(block) + "\n", path)


def instance(sub: Subckt, inst: str, conn: dict[str, str]) -> str:
    """An X card for `sub` connected by port name. VSUBS (Magic's substrate name when no
    VNB pin is drawn) goes to conn['VNB']; any other unknown port is an error."""
    nodes = []
    for p in sub.ports:
        if p in conn:
            nodes.append(conn[p])
        elif p.upper() == "VSUBS" and "VNB" in conn:
            nodes.append(conn["VNB"])
        else:
            raise ViafingerError(f"{sub.source}: port {p!r} of {sub.name} has no connection "
                                 f"(known: {', '.join(sorted(conn))})")
    missing = [p for p in conn if p not in sub.ports]
    if missing:
        raise ViafingerError(f"{sub.source}: {sub.name} lacks ports {missing} (has {list(sub.ports)})")
    return f"{inst} {' '.join(nodes)} {sub.name}"


# ----------------------------------------------------------------------------- running
_ERR = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (model|subckt)|no such|"
                  r"singular matrix|timestep too small|simulation\(s\) aborted|can't find",
                  re.I | re.M)


def run_ngspice(deck: Path, log: Path) -> str:
    """Run `ngspice -b deck` in the deck's folder, one thread; raise on any error."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run([NGSPICE, "-b", deck.name], cwd=deck.parent, env=env,
                       capture_output=True, text=True)
    out = r.stdout + "\n" + r.stderr
    log.write_text(out)
    m = _ERR.search(out)
    if r.returncode != 0 or m:
        where = m.group(0) if m else f"exit {r.returncode}"
        raise ViafingerError(f"ngspice failed on {deck} ({where}); see {log}")
    return out


def read_raw(path: Path) -> dict[str, array.array]:
    """Read an ngspice binary raw file (one real plot) into {vector name: array('d')}."""
    data = path.read_bytes()
    marker = b"Binary:\n"
    k = data.find(marker)
    if k < 0:
        raise ViafingerError(f"{path} is not a binary ngspice raw file")
    header = data[:k].decode("ascii", "replace").splitlines()
    nvars = npts = None
    names: list[str] = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ViafingerError(f"{path}: complex data not supported")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvars is None or npts is None or len(names) != nvars:
        raise ViafingerError(f"{path}: unreadable raw header")
    flat = array.array("d")
    flat.frombytes(data[k + len(marker): k + len(marker) + 8 * nvars * npts])
    if len(flat) != nvars * npts:
        raise ViafingerError(f"{path}: truncated raw file")
    return {n: flat[i::nvars] for i, n in enumerate(names)}
