# ----------------------------------------------------------------------------
# generate.py : inv_1 samples of a ci run for the sigma tests
# ----------------------------------------------------------------------------
#
# Usage, from the project folder after `toniq run --profile ci`:
#     .venv/bin/python tests/cases/montecarlo/generate.py
# Writes one JSON file a kit beside this script: the stored inv_1 record, the Monte Carlo plan and
# the samples of inv_1 at the kit's sigma-check corner, each as the run wrote it, with the run named.

import json
import sys
from pathlib import Path

from toniq import kit as kits
from toniq import layout, runs

HERE = Path(__file__).resolve().parent


def main():
    for kit in map(kits.load, layout.profile("ci")["kits"]):
        # The sigma-check corner is the one that holds the checks
        (checks,) = (layout.BUILD / "mc" / kit.name).glob("*/checks.json")
        corner = checks.parent.name
        name = kit.cell("inv_1")
        samples = layout.BUILD / "mc" / kit.name / corner / f"{name}.csv"
        source = runs.stamp_of(samples).read_text().strip()
        found = {"generated": f"by tests/cases/montecarlo/generate.py from run {source}, do not edit",
                 "kit": kit.name, "corner": corner, "cell": name, "run": source,
                 "record": json.loads((layout.BUILD / "char" / kit.name / corner / f"{name}.json").read_text()),
                 "plan": json.loads(samples.with_suffix(".json").read_text()),
                 "samples": samples.read_text()}
        path = HERE / f"{kit.name}.json"
        path.write_text(json.dumps(found, indent=1) + "\n")
        print(f"wrote {path} from run {source}")


if __name__ == "__main__":
    sys.exit(main())
