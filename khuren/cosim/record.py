# ==============================================================================
# record.py: checks and figures of one logic bench case
# ==============================================================================
import json
import math
import os
import time
import traceback
from pathlib import Path


class Record:
    """Checks of one case, written to $KHUREN_RESULTS/NAME.json when closed."""

    def __init__(self, name, folder=None):
        self.name = name
        self.folder = Path(folder or os.environ.get("KHUREN_RESULTS", "."))
        self.checks = []
        self.figures = {}
        self.error = None
        self.started = time.process_time()

    def check(self, label, passed, detail="", miss=None):
        """One check; miss names the pending key under which a failure is a listed miss."""
        entry = {"label": label, "passed": bool(passed), "detail": str(detail)}
        if miss is not None:
            entry["miss"] = str(miss)
        self.checks.append(entry)
        return bool(passed)

    def within(self, label, value, low, high, unit=""):
        passed = value is not None and not (isinstance(value, float) and math.isnan(value)) and low <= value <= high
        shown = "none" if value is None else f"{value:.4g}"
        return self.check(label, passed, f"{shown}{unit}, allowed {low:.4g} to {high:.4g}{unit}")

    def figure(self, name, value):
        self.figures[name] = value

    def fail(self, error):
        self.error = "".join(traceback.format_exception_only(type(error), error)).strip()
        self.checks.append({"label": "case ran to its end", "passed": False, "detail": self.error})

    def close(self):
        self.figures.setdefault("cpu_s", round(time.process_time() - self.started, 2))
        self.folder.mkdir(parents=True, exist_ok=True)
        data = {"name": self.name, "checks": self.checks, "figures": self.figures, "error": self.error}
        (self.folder / f"{self.name}.json").write_text(json.dumps(data, indent=1, default=float))
        return all(check["passed"] for check in self.checks) and bool(self.checks)
