"""Set-up shared by the make targets that run many simulations."""
import os
import sys


def prepare(name, jobs, most, work, output):
    """Checks the job count and the kit, makes the work folder and removes a stale output table."""
    if not 1 <= jobs <= most:
        sys.exit(f"{name}: --jobs must be 1 to {most}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit(f"{name}: PDK_ROOT is not set")
    os.makedirs(work, exist_ok=True)
    if os.path.exists(output):
        os.remove(output)
