"""Launching the kit's tools and the flow's programs: one way, in a process
group of their own, so that a run past its limit ends with all its children."""
from __future__ import annotations

import os
import signal
import subprocess
from pathlib import Path

from .spec import kit_env


def run_in_group(cmd: list[str], cwd: Path, out: Path, timeout_s: float,
                 env: dict | None = None) -> int:
    """Run `cmd` in a process group of its own, its stdout and stderr to `out`
    (after a `# <command>` line; `# exit code: N` is appended when it ends),
    and return its exit code. After `timeout_s` the whole group is killed --
    the kit's scripts start KLayout as a child, which a kill of the script
    alone would leave running -- and TimeoutError is raised. A missing program
    raises FileNotFoundError. The one way the project launches a kit tool."""
    with open(out, "w") as fh:
        fh.write("# " + " ".join(map(str, cmd)) + "\n")
        fh.flush()
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                                env=env if env is not None else kit_env(),
                                start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:      # the group ended in the meantime
                pass
            proc.wait()
            fh.write(f"\n# timed out after {timeout_s} s: process group killed\n")
            raise TimeoutError(f"still running after {timeout_s} s: "
                               "killed with its process group") from None
        fh.write(f"\n# exit code: {rc}\n")
    return rc
