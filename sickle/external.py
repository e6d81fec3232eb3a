# One run of an outside tool, with its output kept in a log

import subprocess
import time


class ToolError(RuntimeError):
    pass


def run(command, cwd, log, seconds):
    """Run the command in cwd, write its output to log, and raise on a missing tool, a time-out or a non-zero exit."""
    print(f"{log.stem}: {' '.join(str(word) for word in command[:3])} ...", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise ToolError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"{log.stem} ran past {seconds} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"{log.stem} exited {result.returncode}, see {log}")
    print(f"{log.stem}: done in {time.monotonic() - start:.0f} s", flush=True)
    return result
