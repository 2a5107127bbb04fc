import math
import re
import subprocess
from pathlib import Path

from .lna_trim import MeasurementError

GAIN_LINE = re.compile(r"^\s*gain_db\s*=\s*(\S+)", re.IGNORECASE)
FAILED_LINE = re.compile(r"\bgain_db\b.*\bfailed\b", re.IGNORECASE)


def parse_gain(stdout, stderr=""):
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILED_LINE.search(line):
            raise MeasurementError(f"ngspice: {line.strip()}")

    # Take the last value, because a print after the meas repeats the name.
    values = [match.group(1) for line in stdout.splitlines()
              if (match := GAIN_LINE.match(line))]
    if not values:
        raise MeasurementError("ngspice printed no gain_db line")
    try:
        gain = float(values[-1])
    except ValueError as error:
        raise MeasurementError(f"cannot parse gain_db = {values[-1]!r}") from error
    if not math.isfinite(gain):
        raise MeasurementError(f"gain_db is {gain}")
    return gain


class NgspiceMeasure:
    def __init__(self, write_deck, work_dir, command="ngspice", timeout_s=600):
        self.write_deck = write_deck
        self.work_dir = Path(work_dir)
        self.command = [command] if isinstance(command, (str, Path)) else list(command)
        self.timeout_s = timeout_s

    def __call__(self, code):
        try:
            return self.simulate(code)
        except OSError as error:
            raise MeasurementError(f"code {code}: {error}") from error

    def simulate(self, code):
        self.work_dir.mkdir(parents=True, exist_ok=True)
        deck = self.work_dir / f"deck_c{code:02d}.sp"
        log = deck.with_suffix(".log")
        # Remove an old deck first, so a deck left by an earlier run is never simulated
        # in place of one that write_deck failed to write.
        deck.unlink(missing_ok=True)
        self.write_deck(code, deck)
        if not deck.is_file():
            raise MeasurementError(f"code {code}: no deck written at {deck}")

        try:
            run = subprocess.run([*map(str, self.command), "-b", str(deck)],
                                 capture_output=True, text=True,
                                 timeout=self.timeout_s)
        except subprocess.TimeoutExpired as error:
            raise MeasurementError(
                f"code {code}: ngspice ran over {self.timeout_s} s") from error
        log.write_text(run.stdout + run.stderr)

        if run.returncode != 0:
            raise MeasurementError(
                f"code {code}: ngspice exited with {run.returncode}, see {log}")
        try:
            return parse_gain(run.stdout, run.stderr)
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}, see {log}") from error
