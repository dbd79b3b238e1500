"""ngspice runs of the model bench."""

import re
import subprocess
import time
from pathlib import Path

from derating_trim.ngspice import ERROR_LINE, SpiceError, check_log, number, read_columns

PRINTED = re.compile(r"^\s*(\w+)\s+=\s+(\S+)", re.M)


def printed(text, names, log):
    """The values that the log prints under each name, from print or meas lines; the last print wins."""
    found = dict(PRINTED.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the log gives no {', '.join(missing)}; see {log}")
    return {name: number(found[name], name, log) for name in names}


def read_table(path, names, log):
    """Rows of {scale, name: value} from a wrdata file whose vectors share one scale, one row or more."""
    return read_columns(path, names, log, least=1)


def control_block(commands):
    return [".control", "set num_threads=1", "set numdgt=10", *commands, ".endc"]


class Runner:
    """Runs decks in one work folder and checks every log."""

    def __init__(self, workdir, report=lambda text: None, command=("ngspice", "-b")):
        self.workdir, self.report, self.command = Path(workdir), report, tuple(command)
        self.runs = 0

    def run(self, name, text, outputs=()):
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck, log = self.workdir / f"{name}.sp", self.workdir / f"{name}.log"
        for output in (log, *(self.workdir / file for file in outputs)):
            output.unlink(missing_ok=True)
        deck.write_text(text)
        self.runs += 1
        start = time.monotonic()
        try:
            done = subprocess.run([*self.command, "-o", log.name, deck.name], cwd=self.workdir,
                                  capture_output=True, text=True)
        except OSError as error:
            raise SpiceError(f"{self.command[0]} could not be started ({error})") from None
        self.report(f"ngspice {deck.name} took {time.monotonic() - start:.1f} s")
        output = log.read_text(errors="replace") if log.is_file() else ""
        if done.returncode != 0:
            found = [line.strip() for line in (output or done.stdout + done.stderr).splitlines()
                     if ERROR_LINE.search(line)]
            raise SpiceError(f"ngspice exited with {done.returncode} ({(found or ['no error line'])[0]}); see {log}")
        if not output:
            raise SpiceError(f"ngspice wrote no log; see {log}")
        check_log(output, log)
        if "Transient op started" in output:
            self.report(f"note: an operating point in {deck.name} converged only through ngspice's transient fallback")
        return output, log
