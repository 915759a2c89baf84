# Hang guard for tool runs

import os
import signal
import subprocess

# Catch a hung tool only. Every deck and script that the tests run is bounded by its
# own points, steps, samples or cells, and the longest takes about a minute.
HANG_GUARD = 1800


class Hung(AssertionError):
    """A run stopped by the hang guard, with the output it gave before."""

    def __init__(self, message, output):
        super().__init__(message)
        self.output = output


def run(command, name, capture_output=False, **options):
    """Run a command as subprocess.run does, and fail naming the deck or script when it hangs.

    The command runs in a session of its own, so that the guard also stops the tools it starts
    (the structure check starts one Magic per layout)."""
    if capture_output:
        options.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    with subprocess.Popen(command, start_new_session=True, **options) as process:
        try:
            stdout, stderr = process.communicate(timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            stdout, stderr = process.communicate()
            output = (stdout or "") + (stderr or "") if options.get("text") else ""
            raise Hung(f"{name} hung: {os.path.basename(command[0])} was stopped after {HANG_GUARD} s", output) from None
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
