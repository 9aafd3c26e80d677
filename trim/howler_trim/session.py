"""One ngspice process driven through its pipe, so that every run shares one mismatch draw."""

import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import TrimError, check_log


def finished(line, mark):
    """Whether a line of ngspice output is the echo of mark, and not the command that asked for it."""
    # After an error ngspice resets its prompt and prints the echo behind it, on the same line
    return re.fullmatch(rf"(ngspice \d+ -> )?{re.escape(mark)}", line.strip()) is not None


def process_cpu_s(stat, ticks):
    """User and system CPU seconds from a line of /proc/PID/stat."""
    # the command name, in parentheses, may hold spaces and parentheses of its own
    fields = stat[stat.rfind(")") + 2:].split()
    if len(fields) < 13:
        raise TrimError(f"a process status of {len(fields)} fields after the name")
    try:
        return (int(fields[11]) + int(fields[12])) / ticks
    except ValueError:
        raise TrimError("a process status whose CPU times are not numbers") from None


class Session:
    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        self.cpu_s = None
        self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder, text=True,
                                        bufsize=1, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if "Circuit:" not in self.command("echo loaded"):
            self.close()
            raise TrimError(f"ngspice loaded no circuit from {deck}")

    def command(self, *lines):
        """Send lines, wait for them to finish and return what ngspice printed."""
        self.count += 1
        mark = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError("ngspice has stopped") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise TrimError("ngspice stopped before it finished: " + " / ".join(lines))
            if finished(line, mark):
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        check_log(text)
        return text

    def cpu_now(self):
        """CPU seconds that ngspice has used so far."""
        try:
            stat = Path(f"/proc/{self.process.pid}/stat").read_text()
        except OSError as error:
            raise TrimError(f"no CPU time for ngspice: {error.strerror}") from None
        return process_cpu_s(stat, os.sysconf("SC_CLK_TCK"))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s = usage.ru_utime + usage.ru_stime
