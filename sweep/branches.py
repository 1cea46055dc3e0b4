# ==============================================================================
# branches.py  --  start phases forked from one free-running run
# ==============================================================================
"""Run one locktime deck through ngspice's shared library, and fork the
simulator before the injection edge so that every start phase continues the
same free-running state.

Usage: python3 -m sweep.branches FOLDER

FOLDER holds run.sp, whose source phase is the external source Vphase, and
branches.json. The process writes reference/wave.dat, then, once the start
phases are known from it, one wave.dat for each of them.
"""

import ctypes
import json
import math
import os
import re
import sys
from pathlib import Path

from measure import MeasureError, read_waveform

from .deck import SweepError
from .locktime import start_phases

LIBRARY = "libngspice.so.0"
FAILURE = re.compile(r"^\s*(stderr\s+)?(Error|.*simulation aborted|.*Timestep too small)",
                     re.MULTILINE)

# ------------------------------------------------------------------------------
# Shared library
# ------------------------------------------------------------------------------

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXITING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                           ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                          ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


class Simulator:
    """One ngspice instance whose Vphase follows self.phase (radians)."""

    def __init__(self, log_path, fork_s, on_fork):
        self.phase = 0.0
        self.fork_s = fork_s
        self.on_fork = on_fork
        self.forked = False
        self.log = open(log_path, "w")
        self.library = ctypes.CDLL(LIBRARY)

        # callbacks, kept referenced
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(lambda *_: 0),
                          EXITING(self._exit), RUNNING(lambda *_: 0), SOURCE(self._source))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)
        ident = ctypes.c_int(0)
        self.library.ngSpice_Init_Sync(self.callbacks[4], None, None, ctypes.byref(ident), None)

        # The shared library reads no .spiceinit from SPICE_USERINIT_DIR, where
        # signoff puts the kit's OSDI models, so run its lines here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise SweepError("SPICE_USERINIT_DIR holds no .spiceinit")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line)

    def _print(self, text, ident, user):
        self.log.write(text.decode(errors="replace") + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.log.write(f"ngspice exit {status}\n")
        return 0

    def _source(self, value, time, name, ident, user):
        # Fork at the first evaluation past fork_s. Any moment before the
        # edge serves, because the input is zero until then.
        if not self.forked and time > self.fork_s:
            self.forked = True
            self.log.flush()
            self.on_fork(self)
        value[0] = self.phase
        return 0

    def reopen_log(self, log_path):
        self.log.close()
        self.log = open(log_path, "w")

    def command(self, text):
        self.library.ngSpice_Command(text.encode())

    def failed(self, log_path):
        self.log.flush()
        return bool(FAILURE.search(Path(log_path).read_text(errors="replace")))


# ------------------------------------------------------------------------------
# Branches
# ------------------------------------------------------------------------------
# The process that reaches the fork point forks a holder and goes on as the
# reference run. The holder waits on a pipe for the start phases that the
# reference gives, forks one branch for each, and waits for them.

def hold(simulator, folder, reader):
    """Holder: fork the start-phase branches once the phases arrive."""
    with os.fdopen(reader) as pipe:
        message = pipe.read()
    if not message:
        os._exit(1)
    branches = json.loads(message)
    children = []
    for name, phase in branches:
        pid = os.fork()
        if pid == 0:
            branch = folder / name
            branch.mkdir(exist_ok=True)
            os.chdir(branch)
            simulator.reopen_log(branch / "run.log")
            simulator.phase = phase
            return
        children.append(pid)
    statuses = [os.waitpid(pid, 0)[1] for pid in children]
    os._exit(0 if all(status == 0 for status in statuses) else 1)


def run(folder):
    """Reference and branches of one folder; exit status 0 when all wrote."""
    folder = Path(folder).resolve()
    settings = json.loads((folder / "branches.json").read_text())
    reference = folder / "reference"
    reference.mkdir(exist_ok=True)
    state = {"role": "reference", "holder": None, "writer": None}

    def on_fork(simulator):
        reader, writer = os.pipe()
        pid = os.fork()
        if pid == 0:
            os.close(writer)
            state["role"] = "branch"
            hold(simulator, folder, reader)
        else:
            os.close(reader)
            state["holder"], state["writer"] = pid, writer

    os.chdir(reference)
    simulator = Simulator(reference / "run.log", settings["fork_ns"] * 1e-9, on_fork)
    simulator.phase = math.radians(settings["reference_deg"])
    simulator.command(f"source {folder / 'run.sp'}")
    for line in settings["commands"]:
        simulator.command(line)
    log_path = Path.cwd() / "run.log"
    failed = simulator.failed(log_path) or not (Path.cwd() / "wave.dat").is_file()

    if state["role"] == "branch":
        os._exit(1 if failed else 0)
    if state["holder"] is None:
        print(f"{folder}: the run never reached {settings['fork_ns']} ns", file=sys.stderr)
        return 1

    # start phases from the reference
    branches = []
    if not failed:
        try:
            wave = read_waveform(reference / "wave.dat", columns=("vd", "vo", "vi"))
            phases = start_phases(wave)
            branches = [(name, phase) for name, phase in zip(settings["branches"], phases)]
        except (MeasureError, SweepError) as error:
            print(f"{folder}: {error}", file=sys.stderr)
            failed = True
    with os.fdopen(state["writer"], "w") as pipe:
        pipe.write(json.dumps(
            [(name, math.radians(phase)) for name, phase in branches]) if branches else "")
    status = os.waitpid(state["holder"], 0)[1]
    if failed or status != 0:
        print(f"{folder}: a branch failed, see its run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1]))
