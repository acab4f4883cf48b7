import argparse
import inspect
import os
import sys
import tempfile
from pathlib import Path

from dryphase import check
from dryphase import kit as kit_module
from dryphase.draw import Canvas, DrawError
from dryphase.magic import MagicError
from dryphase.primitives import cmim_array, delay_bank, hbt_pair, mirror, sign_cell, switch_quad

CELLS = {
    "switch_quad": switch_quad.draw,
    "sign_cell": sign_cell.draw,
    "cmim_array": cmim_array.draw,
    "delay_bank": delay_bank.draw,
    "nmos_mirror": mirror.draw_nmos,
    "pmos_mirror": mirror.draw_pmos,
    "hbt_pair": hbt_pair.draw,
}


def parse_parameter(text):
    if "=" not in text:
        raise DrawError(f"parameter {text!r} is not KEY=VALUE")
    key, value = text.split("=", 1)
    try:
        if key == "name":
            return key, value
        if "," in value:
            return key, tuple(int(part) for part in value.split(","))
        number = float(value)
        return key, int(number) if number.is_integer() and "." not in value else number
    except ValueError:
        raise DrawError(f"parameter {key} has no numeric value: {value!r}") from None


def build(cell_name, gds_folder, run_folder, kit_name, parameters):
    if cell_name not in CELLS:
        raise DrawError(f"unknown cell {cell_name!r}; cells are {', '.join(sorted(CELLS))}")
    kit = kit_module.load(kit_name)
    canvas = Canvas(kit)
    options = dict(parse_parameter(text) for text in parameters)
    name = str(options.pop("name", cell_name))
    allowed = set(inspect.signature(CELLS[cell_name]).parameters) - {"canvas", "build_folder", "name"}
    unknown = sorted(set(options) - allowed)
    if unknown:
        raise DrawError(f"{cell_name} has no parameter {', '.join(unknown)}; it takes {', '.join(sorted(allowed))}")
    cell = CELLS[cell_name](canvas, Path(run_folder) / cell_name, name=name, **options)

    # write beside the target and rename, so a failed build leaves the old GDS in place
    gds_folder = Path(gds_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    target = gds_folder / f"{name}.gds"
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=gds_folder)
    os.close(handle)
    try:
        canvas.write(cell, temporary)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dryphase")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="draw cells into GDS")
    build_parser.add_argument("cells", nargs="+")
    build_parser.add_argument("--gds", default="build/gds", help="folder of the GDS files")
    build_parser.add_argument("--runs", default="build/magic", help="folder of the Magic runs")
    build_parser.add_argument("--kit", default=kit_module.DEFAULT_KIT)
    build_parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                              help="a generator parameter, such as width=40 or segments=2,18")
    check_parser = commands.add_parser("check", help="check guard rings and dummies of GDS files")
    check_parser.add_argument("files", nargs="+", metavar="GDS")
    check_parser.add_argument("--kit", default=kit_module.DEFAULT_KIT)
    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        return check.run(arguments.files, arguments.kit)

    try:
        for cell_name in arguments.cells:
            target = build(cell_name, arguments.gds, arguments.runs, arguments.kit, arguments.set)
            print(f"{cell_name}: {target}")
    except (kit_module.KitError, MagicError, DrawError) as error:
        print(f"dryphase: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
