import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|no simulations run", re.I | re.M)


ROOT = Path(__file__).resolve().parents[1]


class SimulationError(Exception):
    pass


def read_figure(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", text)
    if not found:
        raise SimulationError(f"no line '{name} = ...' in the output")
    if len(found) > 1:
        raise SimulationError(f"{len(found)} lines '{name} = ...' in the output, where one was expected")
    word = found[0].strip()
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise SimulationError(f"'{name} = {word}' is not a number")
    return float(word)


def simulate(folder, deck, kit):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name)
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or FAILURE.search(output):
        raise SimulationError(f"ngspice failed on {deck} with exit code {done.returncode}:\n{output[-2000:]}")
    return done.stdout


def signoff_sim(folder, *options):
    """The bench as signoff runs it. A missed row makes signoff exit 1, so we judge the logs instead."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SimulationError("signoff is not on PATH")
    command = [signoff, "sim", "signoff/primitives.toml", *options, "--schematic", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.stdout + done.stderr


def run_log(run, output):
    log = run / "run.log"
    if not log.is_file():
        raise SimulationError(f"signoff left no {log}:\n{output[-1500:]}")
    text = log.read_text()
    if FAILURE.search(text):
        raise SimulationError(f"ngspice failed in {run}:\n{text[-1500:]}")
    return text


def run_post(script, folder, *arguments):
    """A bench's post script on a run folder, as signoff runs it."""
    command = [sys.executable, str(ROOT / "benches" / script), *arguments]
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def printed_figures(done):
    """Every "name = number" line of a post script's output."""
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    return {name: float(value) for name, value in printed.items()}


def write_wrdata(path, table, names, garble=None):
    """A table as ngspice's wrdata writes it with wr_vecnames, one column per name.

    garble is the index of a line whose first "e" becomes "x", so that it no longer parses.
    """
    rows = len(table[names[0]])
    lines = [" " + " ".join(f"{name:<22}" for name in names)]
    lines += [" " + " ".join(f"{table[name][row]:.12e}" for name in names) for row in range(rows)]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    Path(path).write_text("\n".join(lines) + "\n")
