"""Study flow"""

import json
import time
from datetime import datetime, timezone
from pathlib import Path

from .runs import RECORD, read_sessions, read_study, write_atomic


def run_study(study_path: Path, run: Path | None = None, kit_name: str | None = None, jobs: int = 0,
              log=print) -> dict:
    """Plan, cut, extract, label and compare a study in its run folder, then extract its long nets; return the
    comparison.

    Every step skips the windows that it finished before from the same inputs,
    so a stopped study starts again where it stopped. Each step's wall time is
    added to this session's entry in RUN/study.json as soon as it ends, so the
    report can give the time of a run that was stopped and started again.
    """
    from .extraction import label, magic, metrics, windows
    from .kit import open_kit

    study_path = Path(study_path)
    run = Path(run or f"build/runs/{study_path.stem}")
    study = read_study(study_path)
    kit = open_kit(kit_name)
    steps = [("plan", lambda: windows.plan(kit, study_path, run, log)),
             ("cut", lambda: windows.cut(kit, run, log)),
             ("extract", lambda: magic.extract_run(run, kit, jobs=jobs, log=log)),
             ("label", lambda: label.label_run(run, jobs=jobs, log=log)),
             ("compare", lambda: metrics.compare_run(run, log=log))]
    if "nets" in study:
        from .timing.nets import nets_run

        steps.append(("nets", lambda: nets_run(run, kit, jobs=jobs, log=log)))
    begin = time.monotonic()
    session = {"study_file": str(study_path), "started": datetime.now(timezone.utc).isoformat(timespec="seconds"),
               "steps": []}
    sessions = None
    result = None
    for number, (name, step) in enumerate(steps, 1):
        log(f"study: [{number}/{len(steps)}] {name} {run}")
        start = time.monotonic()
        outcome = step()
        if name == "compare":
            result = outcome
        seconds = time.monotonic() - start
        session["steps"].append({"step": name, "seconds": round(seconds, 1)})
        # Add this session to the record once plan has made the run folder, and rewrite it after each step
        if sessions is None:
            sessions = read_sessions(run) + [session]
        write_atomic(run / RECORD, json.dumps({"sessions": sessions}, indent=1) + "\n")
        log(f"study: [{number}/{len(steps)}] {name} done in {seconds:.1f} s")
    log(f"study: {study_path} done in {time.monotonic() - begin:.1f} s, results in {run}")
    return result
