"""Layout checks on finished GDS files."""

import sys

from dryphase import kit as kit_module
from dryphase.check.layout import (
    CONTACT_REACH,
    DUMMY_REACH,
    HBT_REACH,
    LAYERS,
    MIM_REACH,
    RESISTOR_REACH,
    ROW_GAP,
    CheckError,
    Finding,
    check_file,
)


def run(paths, kit_name=kit_module.DEFAULT_KIT):
    """Check each file and print its findings. Returns 0 when clean, 1 on findings, 2 when a file can't be judged."""
    try:
        kit = kit_module.load(kit_name)
        for name in LAYERS:
            kit.layer(name)
    except kit_module.KitError as error:
        print(f"dryphase: error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        # A crash must not read as findings, so anything unexpected also makes the file unjudged
        try:
            findings = check_file(path, kit)
        except CheckError as error:
            print(f"dryphase: error: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            print(f"dryphase: error: {path}: the check failed: {type(error).__name__}: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
        if findings and status == 0:
            status = 1
    return status
