# ----------------------------------------------------------------------
# ngspice.py   one ngspice process driven through a pipe
# ----------------------------------------------------------------------
import re
import subprocess

from .measure import MeasureError, read_waves

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|unable to open|undefined parameter|"
                   r"could not find a valid modelname", re.I | re.M)
MARK = "@@lazyslope@@"


class SimulationError(Exception):
    """ngspice failed, so no figure of the run can be trusted."""


class Ngspice:
    """A transient that can be stopped, changed with alter, and resumed."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.started = False
        self.command("echo ready")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice ended during '{text}'")
            if line.strip() == MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        if found := FATAL.search(output):
            raise SimulationError(f"ngspice: {found.group(0).strip()} during '{text}'")
        return output

    def run_until(self, stop, step, end, bounded=True):
        """Advance the transient (step, end) to the time stop and pause there.

        Unbounded, the stretch takes whatever step the truncation error
        allows. ngspice reads nostepsizelimit again at every resume, which
        lets one transient switch its largest step between tstep and
        (tstop - tstart) / 50.
        """
        self.command("unset nostepsizelimit" if bounded else "set nostepsizelimit")
        self.command(f"stop when time = {stop:.6e}")
        self.command(f"tran {step:.4e} {end:.6e}" if not self.started else "resume")
        self.started = True

        # ngspice once ran past such a stop to the end of the transient, so
        # every pause is checked against its stop.
        reached = self.last_time()
        if abs(reached - stop) > max(step, 1e-3 * stop):
            raise SimulationError(f"the transient paused at {reached:.6e} s, not at its stop {stop:.6e} s")

    def last_time(self):
        """Time of the last point of the current transient."""
        self.command("let lazyslope_last = time[length(time) - 1]")
        output = self.command("print lazyslope_last")
        found = re.search(r"lazyslope_last\s*=\s*(\S+)", output)
        try:
            return float(found.group(1))
        except (AttributeError, ValueError):
            raise SimulationError(f"ngspice printed no time for the pause: {output.strip()[:80]!r}") from None

    def alter(self, source, volts):
        self.command(f"alter {source} dc = {volts:.6g}")

    def waves(self, path, names, end=None):
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"wrdata {path} {' '.join(names)}")
        try:
            return read_waves(path, names, end)
        except MeasureError as error:
            raise SimulationError(str(error)) from None

    def close(self):
        # timepoints, iterations and CPU of the run, into the log
        try:
            self.command("rusage all")
        except (SimulationError, OSError):
            pass
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
