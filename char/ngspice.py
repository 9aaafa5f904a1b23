"""One interactive ngspice session, driven through a pipe.

Commands go in as batches.  Each batch ends with an echo of a sync mark, and
the session's output up to that mark is read back.  Measured figures come
back as lines `value NAME = NUMBER`; every other line is ngspice's own.  An
error line, a failed measure, a value line that does not read as a number or
a value that never came stops the characteriser, naming the point.
"""

import re
import resource
import subprocess


class SimulationError(Exception):
    pass


VALUE = re.compile(r"^value (\S+) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# "event not found" is a line that ngspice dropped, because it read a `!` as a history event.
PROBLEM = re.compile(r"error|failed|too small|singular|aborted|cannot|no such|event not found", re.IGNORECASE)
POINT = re.compile(r"^point (.*)$")


def parse(lines, expected, where):
    """Figures from a batch's output; `where` names the batch for messages.

    A line `point TEXT` names the point that the lines after it belong to.
    """
    values = {}
    point = where
    for line in lines:
        line = line.strip()
        if line.startswith("ngspice ") and "->" in line:
            continue
        marker = POINT.match(line)
        if marker:
            point = f"{where} {marker.group(1)}"
            continue
        match = VALUE.match(line)
        if match:
            name, text = match.groups()
            if not NUMBER.match(text.strip()):
                raise SimulationError(f"{point}: cannot read the value line '{line}'")
            values[name] = float(text)
        elif line.startswith("value"):
            raise SimulationError(f"{point}: cannot read the value line '{line}'")
        elif PROBLEM.search(line):
            raise SimulationError(f"{point}: ngspice says '{line}'")
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"{where}: ngspice gave no value for {', '.join(missing[:5])}")
    return values


class Session:
    """ngspice -p in `folder`, one thread, output logged to `log`."""

    def __init__(self, folder, log):
        self.log = open(log, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p"], cwd=folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
        self.batch(["set num_threads=1", "set ng_nomodcheck"], [], "session start")

    def batch(self, commands, expected, where):
        """Run commands and return the figures that `expected` names."""
        return parse(self.output(commands, where), expected, where)

    def output(self, commands, where):
        """Run commands and return ngspice's output lines, unchecked."""
        self.count += 1
        mark = f"sync {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{where}: ngspice has exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"{where}: ngspice ended before the batch did")
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        return lines

    def close(self):
        """End the session; give ngspice's CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.process.stdout.close()
        self.log.close()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime
