"""Assembles and runs the model's ngspice decks from the sign-off header and cell netlist."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
AMPLIFIER_GATES = {"ngatep": "p", "pgatep": "p", "ngaten": "n", "pgaten": "n"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class SimulationError(RuntimeError):
    pass


# NETLIST TEXT

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_names(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt")}


def flatten(path, seen=None):
    """The deck's lines with every .include expanded once, relative to the file that names it."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: included file is missing")
    lines = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += flatten(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Lines without the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in names:
            skipping = True
        elif skipping and words[:1] == [".ends"]:
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise ValueError("a subcircuit definition has no .ends")
    return kept


def replace_control(lines, control):
    """Lines with the deck's .control block replaced by another."""
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the deck has no single .control block")
    return lines[: starts[0]] + [".control"] + control.strip().splitlines() + lines[ends[0]:]


def split_core(netlist):
    """A copy of mdac_core named mdac_core_split whose inverter outputs are ports ampp and ampn.

    The devices whose gate is an amplifier island and whose drain or source is that side's output
    are moved onto the new port, so a bench can break each side's loop between the inverter and
    the network. Works on the extracted (flat) core and on the schematic one (xampp, xampn).
    """
    lines = logical_lines(netlist)
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "mdac_core"]), None)
    if start is None:
        raise ValueError("the netlist has no mdac_core")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().split()[:1] == [".ends"])
    moved = {"p": 0, "n": 0}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered and lowered[0].startswith("x") and len(words) > 5 and lowered[5] in MOS_MODELS:
            side = AMPLIFIER_GATES.get(lowered[2])
            output = f"vout{side}"
            if side and output in (lowered[1], lowered[3]):
                for position in (1, 3):
                    if lowered[position] == output:
                        words[position] = f"amp{side}"
                moved[side] += 1
        elif lowered and lowered[-1] == "classab_amp" and len(words) == 7:
            side = AMPLIFIER_GATES.get(lowered[1])
            if side and lowered[3] == f"vout{side}":
                words[3] = f"amp{side}"
                moved[side] += 1
        body.append(" ".join(words))
    if moved["p"] == 0 or moved["p"] != moved["n"]:
        raise ValueError(f"amplifier devices moved to the split ports: {moved['p']} on side p, {moved['n']} on side n")
    header = lines[start].split()
    header[1] = "mdac_core_split"
    return "\n".join([" ".join(header + ["ampp", "ampn"])] + body + [".ends mdac_core_split"]) + "\n", moved["p"]


# RUNS

def spiceinit(folder):
    """The kit's OSDI lines and one thread, for every ngspice run in folder."""
    lines = ["set num_threads=1", "set numdgt=10"]
    for line in KIT_INIT.read_text().splitlines():
        words = line.split()
        if words[:1] == ["osdi"]:
            path = words[1].strip("'\"").replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
            lines.append("osdi " + path.replace("$PDK", "ihp-sg13g2"))
    if len(lines) < 3:
        raise SimulationError(f"{KIT_INIT} lists no OSDI model")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def assemble(deck, header, netlist, control=None, extra=""):
    """Deck text: title, header, cells, extra subcircuits, then the deck's own body without its cells."""
    cells = subckt_names(Path(netlist).read_text()) | subckt_names(extra)
    lines = flatten(ROOT / deck)
    title, body = lines[0], drop_subckts(lines[1:], cells)
    if control is not None:
        body = replace_control(body, control)
    return "\n".join([title, f".include {header}", f".include {netlist}", extra.strip()] + body) + "\n"


def run(folder, name, text, outputs=(), timeout=900):
    """Runs one deck in folder; returns its log and run time. Any ngspice error fails the run."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(r"aborted|timestep too small", line, re.IGNORECASE)]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if done.returncode or errors or missing:
        detail = "; ".join(errors[:3]) or (f"no {', '.join(missing)}" if missing else f"exit {done.returncode}")
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    return log, seconds


def printed(text):
    """Figures printed as 'name = number' by a deck or a post script."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def post(script, folder, arguments=()):
    """Runs a bench's post script on folder and returns what it printed."""
    done = subprocess.run(["python3", str(ROOT / script), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, timeout=300)
    if done.returncode:
        raise SimulationError(f"{script}: {(done.stdout + done.stderr).strip()[-500:]}")
    return printed(done.stdout)
