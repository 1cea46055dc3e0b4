# ==============================================================================
# reset.py  --  unknown outputs of band_select after reset
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "band_select.sv", ROOT / "benches" / "logic" / "reset_test.sv"]
FOLDER = ROOT / "build" / "logic" / "reset"
RESULT = re.compile(r"^unknowns = (\d+)$", re.MULTILINE)


class ResetError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetError(f"{name} not found on PATH")
    return path


def parse(text):
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ResetError(f"expected one 'unknowns = N' line, found {len(found)}")
    return int(found[0])


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{Path(command[0]).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetError(f"{Path(command[0]).name} exited {done.returncode}: "
                         f"{done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def unknowns(folder=FOLDER):
    """Compile and run the reset test; the number of unknown output bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise ResetError(f"missing source {source}")
    program = folder / "reset_test.vvp"
    program.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(program), *map(str, SOURCES)], folder)
    return parse(run([tool("vvp"), "-n", str(program)], folder))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else FOLDER
    try:
        count = unknowns(folder)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
