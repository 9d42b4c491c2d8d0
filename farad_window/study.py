"""Study flow"""

import time
from pathlib import Path

from .runs import read_study


def run_study(study_path: Path, run: Path | None = None, kit_name: str | None = None, jobs: int = 0,
              log=print) -> dict:
    """Plan, cut, extract, label and compare a study in its run folder; return the comparison.

    Every step skips the windows that it finished before from the same inputs,
    so a stopped study starts again where it stopped.
    """
    from .extraction import label, magic, metrics, windows
    from .kit import open_kit

    study_path = Path(study_path)
    run = Path(run or f"build/runs/{study_path.stem}")
    read_study(study_path)
    kit = open_kit(kit_name)
    steps = [("plan", lambda: windows.plan(kit, study_path, run, log)),
             ("cut", lambda: windows.cut(kit, run, log)),
             ("extract", lambda: magic.extract_run(run, kit, jobs=jobs, log=log)),
             ("label", lambda: label.label_run(run, jobs=jobs, log=log)),
             ("compare", lambda: metrics.compare_run(run, log=log))]
    begin = time.monotonic()
    result = None
    for number, (name, step) in enumerate(steps, 1):
        log(f"study: [{number}/{len(steps)}] {name} {run}")
        start = time.monotonic()
        result = step()
        log(f"study: [{number}/{len(steps)}] {name} done in {time.monotonic() - start:.1f} s")
    log(f"study: {study_path} done in {time.monotonic() - begin:.1f} s, results in {run}")
    return result
