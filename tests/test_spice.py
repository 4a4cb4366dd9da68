"""ngspice session limits."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# One session per process, so the check runs in a child
CHILD = r"""
import sys
from tacmir.spice import MAX_COMMAND, Session, SpiceError
session = Session()
session.load("* pwl\nI1 0 a pwl(0 0 1 0)\nR1 a 0 1\n.end\n")
points = " ".join(f"{(index + 1) * 1e-9:.3e} 1.234e-06" for index in range(60))

# Fill a command to the limit and read its last value back
head = "alter @i1[pwl] = [ "
tail = " 9.99e-07 7.777e-06 ]"
body = points[:MAX_COMMAND - len(head) - len(tail)].rsplit(" ", 2)[0]
command = head + body + tail
command = head + " " * (MAX_COMMAND - len(command)) + body + tail
assert len(command) == MAX_COMMAND, len(command)
session.command(command)
print("last kept" if "7.777000e-06" in " ".join(session.command("print @i1[pwl]")) else "last lost")

# One character more must fail
try:
    session.command(head + " " + command[len(head):])
except SpiceError as error:
    print("refused:", error)
"""


def test_a_command_at_the_limit_runs_and_a_longer_one_fails():
    result = subprocess.run([sys.executable, "-c", CHILD], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "last kept" in lines
    assert any(line.startswith("refused:") and "1024 characters" in line for line in lines)
