"""Devices from the kit's Magic generators, run in batch and read back as GDS."""

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

DONE_MARK = "dryphase: generation done"
ERROR_MARK = "dryphase: generation failed:"
DEVICE_GDS = "device.gds"

# Magic clamps a bad parameter to its limit and reports it on stderr only, so these are errors too.
MAGIC_COMPLAINTS = re.compile(r"must be|can't be|error", re.IGNORECASE)


class MagicError(Exception):
    pass


def _tcl_word(value):
    text = str(value)
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", text):
        raise MagicError(f"parameter value {text!r} is not a plain word")
    return text


def generator_script(device, parameters, gds_path):
    """Magic Tcl that draws one device with the kit's generator and writes it as GDS."""
    words = " ".join(f"{_tcl_word(key)} {_tcl_word(value)}" for key, value in parameters.items())
    return f"""\
load dryphase_device -silent
box 0 0 0 0
if {{[catch {{magic::gencell sg13g2::{_tcl_word(device)} device_instance {words}}} message]}} {{
    puts stdout "{ERROR_MARK} $message"
    quit -noprompt
}}
gds write {gds_path}
puts stdout "{DONE_MARK}"
quit -noprompt
"""


def kit_cell_script(library, cell, gds_path):
    """Magic Tcl that reads one cell of a kit GDS library and writes it, in a wrapper cell, as GDS.

    With `gds readonly true` Magic writes the cell's own GDS back, with the layers and labels that
    it has no type for.
    """
    library = _tcl_path(library)
    return f"""\
gds readonly true
if {{![file readable {{{library}}}]}} {{
    puts stdout "{ERROR_MARK} cannot read the kit library {library}"
    quit -noprompt
}}
if {{[catch {{gds read {{{library}}}}} message]}} {{
    puts stdout "{ERROR_MARK} $message"
    quit -noprompt
}}
if {{[cellname list exists {_tcl_word(cell)}] == 0}} {{
    puts stdout "{ERROR_MARK} the kit library {library} has no cell {_tcl_word(cell)}"
    quit -noprompt
}}
load dryphase_device -silent
box 0 0 0 0
getcell {_tcl_word(cell)} child 0 0 parent 0 0
gds write {gds_path}
puts stdout "{DONE_MARK}"
quit -noprompt
"""


def _tcl_path(path):
    text = str(path)
    if not text or re.search(r"[{}\\\s\[\]$\"]", text):
        raise MagicError(f"path {text!r} has characters that Magic's Tcl would read as commands")
    return text


def run(script, run_folder, kit, name="device", magic="magic", timeout=300):
    """Run a Magic Tcl script in batch in its own folder. Returns the log path."""
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    script_path = run_folder / f"{name}.tcl"
    log_path = run_folder / f"{name}.log"
    script_path.write_text(script)

    executable = shutil.which(magic)
    if executable is None:
        log_path.write_text(f"{magic} not found on PATH\n")
        raise MagicError(f"{magic} not found on PATH (log: {log_path})")

    command = [executable, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script_path.name]
    try:
        result = subprocess.run(
            command,
            cwd=run_folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as expired:
        log_path.write_text((expired.output or "") + f"\ntimed out after {timeout} s\n")
        raise MagicError(f"Magic timed out after {timeout} s (log: {log_path})") from None
    log_path.write_text(result.stdout)

    problems = [line for line in result.stdout.splitlines() if line.startswith(ERROR_MARK)]
    if problems:
        raise MagicError(f"Magic refused the script: {problems[0][len(ERROR_MARK):].strip()} (log: {log_path})")
    if result.returncode != 0 or DONE_MARK not in result.stdout:
        raise MagicError(f"Magic stopped before the end of {script_path.name} (log: {log_path})")
    complaints = [
        line
        for line in result.stdout.splitlines()
        if MAGIC_COMPLAINTS.search(line) and not line.startswith(("Sourcing", "Loading"))
    ]
    if complaints:
        raise MagicError(f"Magic complained: {complaints[0].strip()} (log: {log_path})")
    return log_path


def generate(kit, device, parameters, run_folder, magic="magic"):
    """Draw a device with the kit's generator. Returns (GDS path, log path)."""
    return _run_for_gds(generator_script(device, parameters, DEVICE_GDS), device, run_folder, kit, magic)


def kit_cell(kit, library, cell, run_folder, magic="magic"):
    """Read a cell of a kit GDS library into Magic and write it out. Returns (GDS path, log path)."""
    return _run_for_gds(kit_cell_script(Path(library).resolve(), cell, DEVICE_GDS), cell, run_folder, kit, magic)


def _run_for_gds(script, device, run_folder, kit, magic):
    gds_path = Path(run_folder) / DEVICE_GDS
    if gds_path.exists():
        gds_path.unlink()
    log_path = run(script, run_folder, kit, magic=magic)
    if not gds_path.exists() or gds_path.stat().st_size == 0:
        raise MagicError(f"Magic wrote no GDS for {device} (log: {log_path})")
    return gds_path, log_path


def read_device(layout, gds_path, cell_name, log_path, keep_labels=False):
    """Copy the generated device cell into layout under cell_name, without its text labels unless kept."""
    source = db.Layout()
    try:
        source.read(str(gds_path))
    except RuntimeError as error:
        raise MagicError(f"cannot read {gds_path}: {error} (log: {log_path})") from None
    tops = source.top_cells()
    if len(tops) != 1:
        raise MagicError(f"{gds_path} has {len(tops)} top cells, expected one (log: {log_path})")
    children = [source.cell(index) for index in tops[0].each_child_cell()]
    if len(children) != 1 or children[0].bbox().empty():
        raise MagicError(f"{gds_path} holds no generated device (log: {log_path})")

    # Labels of the generated device name its own terminals (D0, S1, G0), which would clash once flattened.
    # A kit cell keeps its labels, which sit on the TEXT layer, because the kit's DRC deck knows an npn13G2 by them.
    device = children[0]
    if not keep_labels:
        for layer_index in source.layer_indexes():
            shapes = device.shapes(layer_index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)

    target = layout.create_cell(cell_name)
    target.copy_tree(device)
    return target
